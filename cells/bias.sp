* Bias block: core and buffer tails, base bias, HOLD, VBAND and tuning levels from IREF and MODE
.subckt bias IREF MODE VDD VSS BIAS_A BIAS_BC TAIL_A TAIL_BC HOLD VBAND VT_TP VT_PP BUFB offset_tp=0.3 offset_pp=0.3

* MIRROR RAIL
* The reference mirrors return through XRM, so about 0.6 mA drops the base level 70 mV below VDD.
* Tail drivers and level drivers sit on VDD, so their transients do not move the bases.
* A lower base level sheds triple-push rejection (about 2 dB nominal for 20 mV at tt), a higher one
* output, since the Vbc peaks grow with it.
XRM VDD VDDM VSS rppd w=8u l=3.07u
XCM VDDM VSS cap_cmim w=32u l=32u

* MODE INPUT
* XNMK is a weak keeper, so an open pin settles low (push-push) and a driven pin sees no load.
XNMK MODE MODEN VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNI1 MODEN MODE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPI1 MODEN MODE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNI2 MODEI MODEN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPI2 MODEI MODEN VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XNI3 MODEB MODEI VSS VSS sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u ; drives about 0.6 pF of switch gates
XPI3 MODEB MODEI VDD VDD sg13_lv_pmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u

* TAIL_A LOOP
* The first cut mirrored IREF into a diode on the tail gate line, so 100 uA alone slewed the
* line and its 0.5 pF hold cap (6.5 ns). Here a loop drives the line from VDD through XPOA
* (up to about 0.8 mA) and the reference current only sets the balance point.
* XMRA is one unit finger of the tail, and cascode XNQA holds its drain at the core emitter level
* (see CASCODE LEVEL).
* IREF is sunk directly at the comparison node: XPMA returns 0.6 of the XMRA current, and XPEA
* and XPOA turn the remainder into tail-line drive, so XMRA settles at about 150 uA.
XMRA XA TAIL_A VSS VSS sg13_lv_nmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XNQA YA VC XA VSS sg13_lv_nmos w=16u l=0.3u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; wide, keeps 60 mV of Vds margin at fast_hot
XPDA YA YA VDDM VDDM sg13_lv_pmos w=23u l=0.3u ng=12 as=4.95p ad=4.37p ps=31.99u pd=27.56u
XPMA IREF YA VDDM VDDM sg13_lv_pmos w=14.2u l=0.3u ng=7 as=3p ad=3p ps=19.17u pd=19.17u
XPEA IREF IREF VDD VDD sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPOA TAIL_A IREF VDD VDD sg13_lv_pmos w=8u l=0.2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XNPA TAIL_A TAIL_A VSS VSS sg13_lv_nmos w=1.8u l=0.3u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u ; pull-down, takes back an overshoot
XRBUF TAIL_A BUFB VSS rppd w=0.5u l=1.67u

* TAIL_BC LOOP
* Same loop with its reference taken from TAIL_A: XMSB is a unit finger on TAIL_A with the same
* drain level, so XMRB, and with it every core B and C tail, copies the core A tail current.
XMSB XS TAIL_A NS VSS sg13_lv_nmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XNSS NS MODEI VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; off in push-push, wide for a 1 mV drop
XNQS EB VC XS VSS sg13_lv_nmos w=16u l=0.3u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XMRB XB TAIL_BC VSS VSS sg13_lv_nmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XNQB YB VC XB VSS sg13_lv_nmos w=16u l=0.3u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XPDB YB YB VDDM VDDM sg13_lv_pmos w=30u l=0.3u ng=15 as=6p ad=6p ps=38u pd=38u
XPMB EB YB VDDM VDDM sg13_lv_pmos w=28.4u l=0.3u ng=14 as=6p ad=5.4p ps=38.38u pd=33.72u
XPEB EB EB VDD VDD sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPOB TAIL_BC EB VDD VDD sg13_lv_pmos w=8u l=0.2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XNPB TAIL_BC TAIL_BC VSS VSS sg13_lv_nmos w=1.2u l=0.3u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPXB EB MODEI VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNXB TAIL_BC MODEB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* EB CLAMP
* XQEB and XREB catch EB while the loop slews up, which bounds the XPOB drive and with it the
* TAIL_BC overshoot after a rising MODE edge. At DC EB sits 0.4 to 0.6 V below VDD and the clamp
* carries no current. XREB sets how hard it catches: a lower value slows TAIL_BC after the ramp
* and a higher one after a rising MODE edge, both most at fast_hot.
XQEB VDD VDD QE VSS npn13G2 Nx=1
XREB QE EB VSS rppd w=1u l=17.5u

* CASCODE LEVEL
* XQLV runs at the finger current, and XRLV takes off the 55 mV that an HBT at 150 uA sits above
* a core HBT at 1.35 mA, so XL tracks the core emitters at every corner (0.15 to 0.40 V).
* XNLV stacks one Vgs on XL at the cascode current density, so the cascodes put XA, XS and XB at XL.
* Every HBT in the block has its collector on VDD with its base, so none can saturate. Replicas
* with their collectors on the mirror diodes ran up to 0.65 V of forward base-collector bias while
* the loops slewed, and some mismatch runs stopped there with 'timestep too small'.
* XRLC rather than a copy of the YA mirror feeds XNLV, so VC is up before any finger conducts.
* With the present cores the finger drains sit about 60 mV above the emitters at DC, and near the
* 0.28 to 0.30 V that they ride at while the cores oscillate (tt). A level centred on the DC
* emitters, tried with a rebalanced TAIL_BC loop, raised the triple-push supply current by 4 mA
* and put the ports 11 degrees off 120.
XQLV VDD VDD QL VSS npn13G2 Nx=1
XRLV QL XL VSS rppd w=1u l=2.55u
XMLV XL TAIL_A VSS VSS sg13_lv_nmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; XQLV and XNLV currents
XNLV VC VC XL VSS sg13_lv_nmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; a quarter of a cascode
XRLC VDD VC VSS rppd w=0.5u l=19u ; about 40 uA

* TAIL_BC FOLLOWER
* XNFO follows TAIL_A one replica Vgs down, so it lifts TAIL_BC most of the way within a few
* hundred ps of a MODE edge, and the loop trims the rest. At a quarter of the replica density
* it carries only a few uA once TAIL_BC reaches TAIL_A. Its drain switch keeps the gate bias
* settled during push-push.
XPFR VQ YA VDDM VDDM sg13_lv_pmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XNFR VQ VQ TAIL_A VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=5.44p ad=3.04p ps=34.72u pd=17.52u
XNFO DF VQ TAIL_BC VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPFS DF MODEB VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* IREF DETECT
* XPRF copies XPEA, which conducts as soon as IREF is sunk, so NOREF falls with the supply ramp
* and the clamps never hold back a starting loop. Without IREF only pin leakage (about 1 uA)
* reaches XPEA, DET stays low and the clamps hold both tail lines at VSS.
XPRF DET IREF VDD VDD sg13_lv_pmos w=4u l=0.2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XRRF DET VSS VSS rhigh w=0.5u l=26u
XNRF NOREF DET VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPNR NOREF DET VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNCA TAIL_A NOREF VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNCB TAIL_BC NOREF VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BASE BIAS
* BIAS_BC charges four bases, each 1.5 kohm into about 0.7 pF, through wide switches. Their charging
* current also sags the mirror rail, and with it BIAS_A, for 2 to 3 ns after a rising MODE edge.
XRBA VDDM BIAS_A VSS rppd w=4u l=1.27u
XCBA BIAS_A VSS cap_cmim w=18u l=18u
XPBB BIAS_BC MODEB VDDM VDDM sg13_lv_pmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XNBB BIAS_BC MODEB VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* HOLD
* XNH1 carries a fixed 25 uA, so HOLD follows VGH one XNH1 Vgs down. VGH is the XNH2 Vgs at
* about 47 uA over 0.31 V in XRH. The doubled reference current charges VGH twice as fast after
* the ramp. The pass device XPH2 sources up to about 0.7 mA into the emitters.
XPH1 XH YA VDDM VDDM sg13_lv_pmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XNH1 XH VGH HOLD VSS sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPH2 HOLD XH VDD VDD sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
XNHS HOLD TAIL_A VSS VSS sg13_lv_nmos w=1.2u l=0.3u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPH3 VGH YA VDDM VDDM sg13_lv_pmos w=8u l=0.3u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XNH2 VGH VGH HR VSS sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRH HR VSS VSS rppd w=0.5u l=12.8u

* VBAND
* The three ports' section feeds load VBAND with about 67 ohm into 9 pF, so each side is about
* 10 ohm and has its own predriver.
XNVG VG MODEI VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XPVG VG MODEI VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XNV VBAND VG VSS VSS sg13_lv_nmos w=100u l=0.13u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u
XPV VBAND VG VDD VDD sg13_lv_pmos w=240u l=0.13u ng=48 as=47.1p ad=45.6p ps=268.8u pd=258.2u

* VT_TP LEVEL
* Reference: 25 uA through XROT into a diode replica of the tuning device (same L, n-well on
* VDD, 2 uA a cell). VRT is the replica |Vgs| plus offset_tp; the 55 mV that the replica runs
* above the cell threshold is taken off the resistor.
XPOT VRT YA VDDM VDDM sg13_lv_pmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XROT VRT STT VSS rppd w=0.5u l={((offset_tp-0.055)*4e4-140)*0.506u/260}
XPRT VSS VSS STT VDD sg13_lv_pmos w=48u l=0.25u ng=48 as=9.42p ad=9.12p ps=68.84u pd=66.24u

* sense switch: the amplifier watches VRT itself while VT_TP is clamped, so it starts balanced
XNST ST MODEI VT_TP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPST ST MODEB VT_TP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNRT ST MODEB VRT VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, little charge into VRT
XPQT ST MODEI VRT VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* amplifier
* XNLT and XNMT keep DT conducting when the sense side is off, so the mirror does not lag
XNAT ET VRT TT VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNBT DT ST TT VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPCT DT DT VDD VDD sg13_lv_pmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XPDT ET DT VDD VDD sg13_lv_pmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XNTT TT TAIL_A VSS VSS sg13_lv_nmos w=4u l=0.6u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u
XNLT DT TAIL_A VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNMT ET TAIL_A VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* overshoot sink
* XPGT copies 0.9 of the sense current against half the tail current, so XNDT turns on only
* once VT_TP is above VRT
XPGT GT DT VDD VDD sg13_lv_pmos w=10.8u l=0.3u ng=2 as=3.67p ad=2.05p ps=22.96u pd=11.56u
XNKT GT TAIL_A VSS VSS sg13_lv_nmos w=2u l=0.6u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
XNJT GT TAIL_A VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNGT GT GT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNDT VT_TP GT VSS VSS sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u

* output
* The three 200 ohm feeds draw up to about 10 mA at a push-push to triple-push edge. XCKT kicks
* ET down on that edge, because the 90 uA amplifier alone slews the large XPUT gate too slowly.
XPWT UT MODEB VDD VDD sg13_lv_pmos w=100u l=0.13u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u
XPUT VT_TP ET UT VDD sg13_lv_pmos w=60u l=0.13u ng=15 as=12p ad=12p ps=70u pd=70u
XCKT MODEB ET cap_cmim w=7u l=7u
XRST VT_TP VSS VSS rhigh w=0.5u l=26.9u
XNXT VT_TP MODEB VSS VSS sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u ; empties the three feeds

* VT_PP LEVEL
* Same reference and amplifier as VT_TP. VT_PP falls from VDD at a triple-push to push-push
* edge, so here the sink is the strong side.
XPOP VRP YA VDDM VDDM sg13_lv_pmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XROP VRP STP VSS rppd w=0.5u l={((offset_pp-0.055)*4e4-140)*0.506u/260}
XPRP VSS VSS STP VDD sg13_lv_pmos w=48u l=0.25u ng=48 as=9.42p ad=9.12p ps=68.84u pd=66.24u

* sense switch
XNSP SP MODEB VT_PP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPSP SP MODEI VT_PP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNRP SP MODEI VRP VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPQP SP MODEB VRP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* amplifier
* input pair at minimum size, so the tail-node jump at a step couples little into VRP;
* three quarters of the tail current is switched off in triple-push
XNAP EP VRP TP VSS sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNBP DP SP TP VSS sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPCP DP DP VDD VDD sg13_lv_pmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XPDP EP DP VDD VDD sg13_lv_pmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XNTP TP TAIL_A VSS VSS sg13_lv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNUP TP TAIL_A WP VSS sg13_lv_nmos w=1.5u l=0.6u ng=3 as=0.36p ad=0.36p ps=3.44u pd=3.44u
XNVP WP MODEB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNLP DP TAIL_A VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNMP EP TAIL_A VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* sink
* XPGP copies 1.5 times the sense current against three quarters of the tail current, so XNDP
* runs class AB around the level (about 0.2 mA in push-push) and pulls hard above it.
* XCKP kicks GP up on the falling MODE edge, and XPJP cuts the copy in triple-push.
XPGP JP DP VDD VDD sg13_lv_pmos w=18u l=0.3u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
XPJP GP MODEI JP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCKP MODEB GP cap_cmim w=4u l=4u
XNKP GP TAIL_A VSS VSS sg13_lv_nmos w=1.5u l=0.6u ng=3 as=0.36p ad=0.36p ps=3.44u pd=3.44u
XNGP GP GP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNDP VT_PP GP VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* output
XPUP VT_PP EP VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XRSP VT_PP VSS VSS rhigh w=0.5u l=26.9u
XPXP VT_PP MODEB VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u

* WIRE LOADS
* finger drain, level and clamp nets, about 20 um each, and the VC line to the three cascodes
XCWXA XA VSS cparasitic c=3f
XCWXS XS VSS cparasitic c=3f
XCWXB XB VSS cparasitic c=3f
XCWQL QL VSS cparasitic c=3f
XCWXL XL VSS cparasitic c=3f
XCWQE QE VSS cparasitic c=3f
XCWVC VC VSS cparasitic c=6f
.ends bias
