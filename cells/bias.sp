* Bias block: IREF mirrors, MODE decode, tail gates, base bias, VBAND and VTREF
.subckt bias IREF MODE VDD VSS BIAS_A BIAS_BC TAIL_A TAIL_BC VBAND VTREF BUFB lvar=0.2u

* MIRROR RAIL
* Every bias branch returns through XRM, so its drop of about 50 mV is the base-bias level.
* The bases add at most 60 uA to the 0.7 mA of the branches, so their load moves it by a few mV.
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
XMPA SA IREF VDDM VDDM sg13_lv_pmos w=30u l=0.5u ng=15 as=5.92p ad=5.92p ps=37.92u pd=37.92u
XMPBC SBC IREF VDDM VDDM sg13_lv_pmos w=60u l=0.5u ng=30 as=11.8p ad=11.1p ps=75.84u pd=71.1u
XMPB SB IREF VDDM VDDM sg13_lv_pmos w=30u l=0.5u ng=15 as=5.92p ad=5.92p ps=37.92u pd=37.92u
XMPD DET IREF VDDM VDDM sg13_lv_pmos w=2u l=0.5u ng=1 as=0.74p ad=0.74p ps=4.74u pd=4.74u
XMPT VTREF IREF VDDM VDDM sg13_lv_pmos w=2u l=0.5u ng=1 as=0.74p ad=0.74p ps=4.74u pd=4.74u
XCIREF IREF VDDM cap_cmim w=18u l=18u         ; holds the mirror gate against drain kicks

* COPY SWITCH MATCHING
* always-on halves of the TAIL_BC steering gates, so every copy sees the same drain drop
XMKAP SA VSS TAIL_A VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=3.7p ad=1.85p ps=21.48u pd=10.74u
XMKAN SA VDD TAIL_A VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.85p ad=1.85p ps=10.74u pd=10.74u
XMKBP SB VSS BUFB VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=3.7p ad=1.85p ps=21.48u pd=10.74u
XMKBN SB VDD BUFB VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.85p ad=1.85p ps=10.74u pd=10.74u

* TAIL REFERENCES
* Each reference is the tail unit finger. The series resistor drops the drain to the 0.3 V that the
* tails see at tt, so the 1.8 mA per tail is set without channel-length error.
XMRA DRA TAIL_A VSS VSS sg13_lv_nmos w=5u l=0.3u ng=1 as=1.85p ad=1.85p ps=10.74u pd=10.74u
XRSA TAIL_A DRA VSS rppd w=1u l=7.4u
XMRB DRB BUFB VSS VSS sg13_lv_nmos w=5u l=0.3u ng=1 as=1.85p ad=1.85p ps=10.74u pd=10.74u
XRSB BUFB DRB VSS rppd w=1u l=7.4u

* TAIL_BC has two unit references at twice the current. The extra gm and slew current are what let
* it charge the four tail gates and settle within 2 ns of a MODE edge.
XMRBC1 DRBC1 TAIL_BC VSS VSS sg13_lv_nmos w=5u l=0.3u ng=1 as=1.85p ad=1.85p ps=10.74u pd=10.74u
XRSBC1 TAIL_BC DRBC1 VSS rppd w=1u l=7.4u
XMRBC2 DRBC2 TAIL_BC VSS VSS sg13_lv_nmos w=5u l=0.3u ng=1 as=1.85p ad=1.85p ps=10.74u pd=10.74u
XRSBC2 TAIL_BC DRBC2 VSS rppd w=1u l=7.4u

* TAIL DECOUPLING
XCTA TAIL_A VSS cap_cmim w=16u l=16u
XCTB BUFB VSS cap_cmim w=16u l=16u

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
XMI1N MODEB MODE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.48p ad=1.48p ps=8.74u pd=8.74u
XMI1P MODEB MODE VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3 as=2.96p ad=2.96p ps=17.48u pd=17.48u
XMI3N MODEI MODEB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.37p ad=0.37p ps=2.74u pd=2.74u ; switch gates only
XMI3P MODEI MODEB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.74p ad=0.74p ps=4.74u pd=4.74u

* TAIL_BC STEERING
* In push-push the 300 uA is steered into a dummy reference instead of being shorted, so the drain
* of XMPBC stays near 0.55 V in both modes and the MODE edge does not kick the shared mirror gate.
XMSON SBC MODEB TAIL_BC VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.55p ad=3.7p ps=32.22u pd=21.48u ; keeps XMPBC saturated
XMSONN SBC MODEI TAIL_BC VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.7p ad=1.85p ps=21.48u pd=10.74u
XMSOFF SBC MODEI DUM VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.55p ad=3.7p ps=32.22u pd=21.48u
XMSOFFN SBC MODEB DUM VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.7p ad=1.85p ps=21.48u pd=10.74u
XMRD1 DRD1 DUM VSS VSS sg13_lv_nmos w=5u l=0.3u ng=1 as=1.85p ad=1.85p ps=10.74u pd=10.74u ; copies of the TAIL_BC references
XRSD1 DUM DRD1 VSS rppd w=1u l=7.4u
XMRD2 DRD2 DUM VSS VSS sg13_lv_nmos w=5u l=0.3u ng=1 as=1.85p ad=1.85p ps=10.74u pd=10.74u
XRSD2 DUM DRD2 VSS rppd w=1u l=7.4u

* The kick cap to VBAND puts most of the turn-on charge on TAIL_BC as VBAND rises, and it is also
* the decoupling of TAIL_BC, referred to a node that sits quietly at VDD in triple-push.
XCKBC VBAND TAIL_BC cap_cmim w=11u l=11u
XMSBC TAIL_BC MODEB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.48p ad=1.48p ps=8.74u pd=8.74u ; off clamp, sinks no bias current

* VBAND DRIVER
* about 60 ohm each way so that 6 pF of varactor decoupling settles within 2 ns at slow_cold
XMI2N VBAND MODEB VSS VSS sg13_lv_nmos w=30u l=0.13u ng=6 as=7.4p ad=5.55p ps=42.96u pd=32.22u
XMI2P VBAND MODEB VDD VDD sg13_lv_pmos w=70u l=0.13u ng=14 as=14.8p ad=12.9p ps=85.92u pd=75.18u

* VTREF REPLICA
* XMT is a source follower of the tuning device (same L and bulk, about 5 uA per um), so VTREF
* sits one threshold above NTREF and tracks it. NTREF only carries the 0.25 V to the gates.
XMPN NTREF IREF VDDM VDDM sg13_lv_pmos w=2u l=0.5u ng=1 as=0.74p ad=0.74p ps=4.74u pd=4.74u
XRT NTREF VSS VSS rppd w=0.5u l=48u
XMT VSS NTREF VTREF VDD sg13_lv_pmos w=4u l={lvar} ng=1 as=1.48p ad=1.48p ps=8.74u pd=8.74u
XCT VTREF VSS cap_cmim w=26u l=26u

* VTREF START-UP
* The 10 uA copy alone needs hundreds of ns to charge the varactor decoupling. XMUP pulls VTREF up
* until the sense replica XMS, at the same gate and source as XMT, outruns the 1 uA sink XMSK.
* XMT then takes back the overshoot, slowly, because it sinks only in weak inversion near its level.
XMPS VTREF IREF VDDM VDDM sg13_lv_pmos w=2u l=0.5u ng=1 as=0.74p ad=0.74p ps=4.74u pd=4.74u ; feeds XMS
XMS SENSE NTREF VTREF VDD sg13_lv_pmos w=4u l={lvar} ng=1 as=1.48p ad=1.48p ps=8.74u pd=8.74u
XMSK SENSE TAIL_A VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.0555p ad=0.0555p ps=1.04u pd=1.04u ; about 1 uA, trips well below the level
XMI4N SENSEB SENSE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.74p ad=0.74p ps=4.74u pd=4.74u
XMI4P SENSEB SENSE VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.185p ad=0.185p ps=1.74u pd=1.74u ; low trip point
XMI5N UPB SENSEB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.37p ad=0.37p ps=2.74u pd=2.74u
XMI5P UPB SENSEB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.74p ad=0.74p ps=4.74u pd=4.74u
XMUP VTREF UPB VDDM VDDM sg13_lv_pmos w=12u l=0.13u ng=3 as=2.96p ad=2.96p ps=17.48u pd=17.48u ; about 1 mA into 6 pF

* WIRE LOADS
XCWA TAIL_A VSS cparasitic c=8f
XCWBC TAIL_BC VSS cparasitic c=10f
XCWB BUFB VSS cparasitic c=6f
XCWV VBAND VSS cparasitic c=10f
.ends bias
