* Bias block: IREF mirrors, MODE decode, tail gates, base bias, VBAND and VTREF
.subckt bias IREF MODE VDD VSS BIAS_A BIAS_BC TAIL_A TAIL_BC VBAND VTREF BUFB lvar=0.25u

* MIRROR RAIL
* Every bias branch returns through XRM, so its drop of about 50 mV is the base-bias level.
* The load of the bases moves it by only a few mV because the quiescent current is about 0.7 mA.
XRM VDD VDDM VSS rppd w=10u l=2.4u
XCM VDDM VSS cap_cmim w=40u l=40u

* BASE BIAS
XRBA VDDM BIAS_A VSS rppd w=10u l=2u          ; isolates core A from cores B and C
XRBBC VDDM BIAS_BC VSS rppd w=10u l=2u
XCBA BIAS_A VSS cap_cmim w=40u l=40u          ; 2.4 pF, still 2.2 pF at cap_bcs
XCBBC BIAS_BC VSS cap_cmim w=40u l=40u

* PMOS MIRROR
* 2 um / 0.5 um fingers at 10 uA each, long enough to match the diode over the 0.5 V of drain swing
XMP0 IREF IREF VDDM VDDM sg13_lv_pmos w=20u l=0.5u ng=10 as=4.44p ad=3.7p ps=28.44u pd=23.7u
XMPA TAIL_A IREF VDDM VDDM sg13_lv_pmos w=30u l=0.5u ng=15 as=5.92p ad=5.92p ps=37.92u pd=37.92u
XMPBC TAIL_BC IREF VDDM VDDM sg13_lv_pmos w=60u l=0.5u ng=30 as=11.8p ad=11.1p ps=75.84u pd=71.1u
XMPB BUFB IREF VDDM VDDM sg13_lv_pmos w=30u l=0.5u ng=15 as=5.92p ad=5.92p ps=37.92u pd=37.92u
XMPD DET IREF VDDM VDDM sg13_lv_pmos w=2u l=0.5u ng=1 as=0.74p ad=0.74p ps=4.74u pd=4.74u
XMPT VTREF IREF VDDM VDDM sg13_lv_pmos w=2u l=0.5u ng=1 as=0.74p ad=0.74p ps=4.74u pd=4.74u
XCIREF IREF VDDM cap_cmim w=18u l=18u         ; holds the mirror gate against drain kicks

* TAIL REFERENCES
* Each reference is the tail unit finger. The series resistor drops the drain to the 0.3 V that the
* tails see at tt, so the 1.8 mA per tail is set without channel-length error.
XMRA DRA TAIL_A VSS VSS sg13_lv_nmos w=5u l=0.3u ng=1 as=1.85p ad=1.85p ps=10.74u pd=10.74u
XRSA TAIL_A DRA VSS rppd w=1u l=6.2u
XMRB DRB BUFB VSS VSS sg13_lv_nmos w=5u l=0.3u ng=1 as=1.85p ad=1.85p ps=10.74u pd=10.74u
XRSB BUFB DRB VSS rppd w=1u l=6.2u

* TAIL_BC carries two unit fingers at twice the current. The extra gm and slew current are what let
* it charge the four tail gates and settle within 2 ns of a MODE edge.
XMRBC DRBC TAIL_BC VSS VSS sg13_lv_nmos w=10u l=0.3u ng=2 as=3.7p ad=1.85p ps=21.48u pd=10.74u
XRSBC TAIL_BC DRBC VSS rppd w=2u l=6.2u

* TAIL DECOUPLING
XCTA TAIL_A VSS cap_cmim w=16u l=16u
XCTB BUFB VSS cap_cmim w=16u l=16u
XCTBC TAIL_BC VSS cap_cmim w=6u l=6u          ; kept small for the 2 ns settling

* IREF DETECT
* DET sits near the rail with 10 uA into 200 kohm and near 17 mV with only the leakage of a missing IREF
XRD DET VSS VSS rhigh w=0.5u l=68u
XMDN NOREF DET VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.74p ad=0.74p ps=4.74u pd=4.74u
XMDP NOREF DET VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.185p ad=0.185p ps=1.74u pd=1.74u ; weak, for a low trip point

* OFF CLAMPS
XMCA TAIL_A NOREF VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.37p ad=0.37p ps=2.74u pd=2.74u
XMCB BUFB NOREF VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.37p ad=0.37p ps=2.74u pd=2.74u
XMCBC TAIL_BC NOREF VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.37p ad=0.37p ps=2.74u pd=2.74u

* MODE INPUT
XMPD0 MODE VDD VSS VSS sg13_lv_nmos w=0.3u l=5u ng=1 as=0.111p ad=0.111p ps=1.34u pd=1.34u ; about 1 uA, reads an open pin as 0
XMI1N MODEB MODE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.74p ad=0.74p ps=4.74u pd=4.74u
XMI1P MODEB MODE VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=1.48p ad=0.74p ps=9.48u pd=4.74u

* TAIL_BC OFF SWITCH
XMSBC TAIL_BC MODEB VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.7p ad=1.85p ps=21.48u pd=10.74u ; sinks 300 uA at a few mV

* VBAND DRIVER
* under 100 ohm each way so that 6 pF of varactor decoupling settles within 2 ns
XMI2N VBAND MODEB VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.55p ad=3.7p ps=32.7u pd=21.8u
XMI2P VBAND MODEB VDD VDD sg13_lv_pmos w=50u l=0.13u ng=10 as=11.1p ad=9.25p ps=71.1u pd=59.25u

* VTREF REPLICA
* Same L and bulk as the tuning varactor, at about 2.5 uA per um, so VTREF tracks its threshold.
* XRT sets the 0.25 V under the replica gate.
XMT NTREF NTREF VTREF VDD sg13_lv_pmos w=4u l={lvar} ng=1 as=1.48p ad=1.48p ps=8.74u pd=8.74u
XRT NTREF VSS VSS rppd w=0.5u l=48u
XCT VTREF VSS cap_cmim w=26u l=26u

* WIRE LOADS
XCWA TAIL_A VSS cparasitic c=8f
XCWBC TAIL_BC VSS cparasitic c=10f
XCWB BUFB VSS cparasitic c=6f
XCWV VBAND VSS cparasitic c=10f
.ends bias
