* Bias block: core and buffer tails, base bias, HOLD, VBAND and tuning levels from IREF and MODE
.subckt bias IREF MODE VDD VSS BIAS_A BIAS_BC TAIL_A TAIL_BC HOLD EA VBAND VT_TP VT_PP BUFB

* MIRROR RAIL
* The reference mirrors return through XRM, so about 0.45 mA drops the base level about 45 mV below VDD
* (tt).
* Tail drivers and level drivers sit on VDD, so their transients do not move the bases.
* A lower base level sheds triple-push rejection (about 2 dB nominal for 20 mV at tt), a higher one
* output, since the Vbc peaks grow with it.
XRM VDD VDDM VSS rppd w=8u l=3.07u
XCM VDDM VSS cap_cmim w=32u l=32u

* MODE INPUT
* XNMW pulls an open pin low with about 2 uA whatever the decode reads, so the pin settles in
* push-push even against pad and ESD capacitance to VDD. XNMK, the keeper, only holds it there.
XNMW MODE VDD VSS VSS sg13_lv_nmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNMK MODE MODEN VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNI1 MODEN MODE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPI1 MODEN MODE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNI2 MODEI MODEN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPI2 MODEI MODEN VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XNI3 MODEB MODEI VSS VSS sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u ; drives about 1 pF of switch gates
XPI3 MODEB MODEI VDD VDD sg13_lv_pmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u

* REFERENCE INPUT
* The pin carries its pad and ESD capacitance, which must stay out of the TAIL_A loop. Common-gate
* XNRC passes the reference into REFA and holds the pin 10 to 70 mV above VSS while REFA swings
* with the loop. XNRB runs near the XNRC current density, so the pin sits close to the XRRS drop
* at every corner.
* The pin is kept that low for two reasons. After the supply ramp its charge reaches the loop as
* extra reference, and at 0.1 to 0.2 V that charge still overdrove the tails with 1 pF on the pin.
* While the loop slews, REFA falls to about 0.2 V at slow_cold and ss_hot_low, and XNRC must stay
* out of triode there.
XNRC REFA REFG IREF VSS sg13_lv_nmos w=12u l=0.5u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u ; near weak inversion, so the pin time constant with 1 pF is under 1 ns
XNRB REFG REFG REFS VSS sg13_lv_nmos w=12u l=0.5u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u ; copy of XNRC
XRRS REFS VSS VSS rppd w=4u l=0.5u ; about 7 mV at tt, keeps the pin above VSS where XNRB runs below the XNRC density
XRRB VDD REFG VSS rppd w=0.5u l=10.5u ; about 120 uA, so REFG is up by the end of a 1 ns ramp

* TAIL_A LOOP
* The first cut mirrored IREF into a diode on the tail gate line, so 100 uA alone slewed the
* line and its hold cap (6.5 ns). Here a loop drives the line from VDD through XPOA and the
* reference current only sets the balance point.
* XMRA is one unit finger of the tail, and cascode XNQA holds its drain at the core emitter level
* (see CASCODE LEVEL).
* REFA is the comparison node: XNRC sinks the reference there, XPMA returns 0.6 of the XMRA
* current, and XPEA and XPOA turn the remainder into tail-line drive, so XMRA settles at about
* 150 uA.
XMRA XA TAIL_A VSS VSS sg13_lv_nmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XNQA YA VC XA VSS sg13_lv_nmos w=16u l=0.3u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; wide, keeps 60 mV of Vds margin at fast_hot
XPDA YA YA VDDM VDDM sg13_lv_pmos w=23u l=0.3u ng=12 as=4.95p ad=4.37p ps=31.99u pd=27.56u
XPMA REFA YA VDDM VDDM sg13_lv_pmos w=14.2u l=0.3u ng=7 as=3p ad=3p ps=19.17u pd=19.17u
XPEA REFA REFA VDD VDD sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPOA TAIL_A REFA VDD VDD sg13_lv_pmos w=8u l=0.2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XNPA TAIL_A TAIL_A VSS VSS sg13_lv_nmos w=1.8u l=0.3u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u ; pull-down, takes back an overshoot
XRBUF TAIL_A BUFB VSS rppd w=0.5u l=1.67u

* drive for cores B and C
* In triple-push the line carries three times the core A tails, so XPOB and XNPB add twice the
* XPOA drive and pull-down and the loop keeps the same bandwidth in both modes. With the XPOA
* drive alone the line took about 2.5 ns to settle in triple-push, and at slow_cold the cores
* were still 1.5% off their final amplitude 12 ns after the ramp.
XPSB SB MODEB VDD VDD sg13_lv_pmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u ; wider than XPOB, so it keeps XPOB's drive while the line slews
XPOB TAIL_A REFA SB VDD sg13_lv_pmos w=16u l=0.2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XNPB TAIL_A TAIL_A NB VSS sg13_lv_nmos w=3.6u l=0.3u ng=2 as=1.22p ad=0.68p ps=8.56u pd=4.28u
XNSB NB MODEI VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; wider than XNPB, a few mV at its current

* TAIL_BC SWITCH
* Cores B and C take the core A tail line itself in triple-push, so all six tails sit on one gate
* level. The switches are wide because at slow_cold the line sits near 0.6 V, where both run
* close to threshold. At a fifth of this width TAIL_BC still trailed TAIL_A by 60 mV 4 ns after
* the ramp, and core A started alone in a standing pattern that took 10 ns to turn into the
* triple-push one. XNXB empties TAIL_BC within about 0.5 ns of a falling MODE edge.
XNTG TAIL_A MODEI TAIL_BC VSS sg13_lv_nmos w=100u l=0.13u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u
XPTG TAIL_A MODEB TAIL_BC VDD sg13_lv_pmos w=200u l=0.13u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u
XNXB TAIL_BC MODEB VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u

* CASCODE LEVEL
* EA is the mean of the core A emitters through their 1 kohm HOLD resistors, which carry no other
* current. XNLV stacks one Vgs on it at the cascode current density, so the cascode holds the
* replica finger drain at the emitter level and the tails copy the replica whether or not they
* are in saturation. XMLV returns the XNLV current, so EA carries only their difference.
XMLV EA TAIL_A VSS VSS sg13_lv_nmos w=0.7u l=0.3u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u ; 0.14 of a tail finger, about the XRLC current
XNLV VC VC EA VSS sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one cascode finger
XRLC VDD VC VSS rppd w=0.5u l=38u ; about 21 uA

* IREF DETECT
* XPRF copies XPEA, which conducts as soon as IREF is sunk, so NOREF falls with the supply ramp
* and the clamps never hold back a starting loop. Without IREF only the pin's leakage reaches XPEA
* through XNRC, DET stays low and the clamps hold both tail lines at VSS.
XPRF DET REFA VDD VDD sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRRF DET VSS VSS rhigh w=0.5u l=52u
XNRF NOREF DET VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPNR NOREF DET VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNCA TAIL_A NOREF VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNCB TAIL_BC NOREF VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BASE BIAS
* BIAS_BC charges four bases, each 1.5 kohm into about 0.7 pF, through wide switches. Through XRM
* alone that current sagged the mirror rail, and BIAS_A with it, for 2 to 3 ns after a rising
* MODE edge. XPKB supplies it from VDD instead for about 2 ns after the edge, while MBD, a delayed
* copy of MODEB, is still high. With XPBB on as well the rail then sits up to about 40 mV high,
* and both lines return to the XRM level when the kick ends.
* In triple-push XPBB ties BIAS_BC to BIAS_A, so all six bases share one feed.
XRBA VDDM BIAS_A VSS rppd w=4u l=1.27u
XCBA BIAS_A VSS cap_cmim w=18u l=18u
XPBB BIAS_BC MODEB BIAS_A VDDM sg13_lv_pmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XNBB BIAS_BC MODEB VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* BIAS_BC KICK
* MKB has its own inverter, because the delay line on MODEB slowed the clamps while an open
* MODE pin floated up during the supply ramp.
XNKI MKB MODEI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPKI MKB MODEI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRKD MKB MBD VSS rppd w=0.5u l=40u
XCKD MBD VSS cap_cmim w=8u l=8u
XPK1 KB MODEI VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPK2 KB MBD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNK1 KB MODEI NK VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNK2 NK MBD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPKB BIAS_BC KB VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

* HOLD
* HOLD serves only the off emitters of cores B and C in push-push. In triple-push XPHX and XNHX
* switch the driver off and the node floats on the B and C emitters, so it feeds no on emitter.
* Core A is never off and its HOLD resistors go to EA instead.
* XNH1 carries a fixed 25 uA, so HOLD follows VGH one XNH1 Vgs down. VGH is the XNH2 Vgs at
* about 32 uA over 0.31 V in XRH. The pass device XPH2 sources up to about 1 mA into the
* emitters.
* HOLD settles after the ramp only once XMRA is within a few percent of its final current,
* because VGH is that current times XRH, so it lands near 3 ns at every corner.
XPH1 XH YA VDDM VDDM sg13_lv_pmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XNH1 XH VGH HOLD VSS sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPH2 HOLD XH VDD VDD sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
XNHS HOLD TAIL_A HS VSS sg13_lv_nmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; about 45 uA, more than XNH1 carries, so XPH2 holds the level
XNHT HS MODEB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; the sink only in push-push
XPHX XH MODEB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; HOLD off in triple-push
XNHX VGH MODEI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; and XNH1 off with it
XPH3 VGH YA VDDM VDDM sg13_lv_pmos w=5.4u l=0.3u ng=3 as=1.13p ad=1.13p ps=6.96u pd=6.96u
XNH2 VGH VGH HR VSS sg13_lv_nmos w=1.35u l=0.3u ng=1 as=0.46p ad=0.46p ps=3.38u pd=3.38u
XRH HR VSS VSS rppd w=0.5u l=18.6u

* VBAND
* The three ports' section feeds load VBAND with about 67 ohm into 9 pF, so each side is about
* 10 ohm and has its own predriver.
XNVG VG MODEI VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XPVG VG MODEI VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XNV VBAND VG VSS VSS sg13_lv_nmos w=100u l=0.13u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u
XPV VBAND VG VDD VDD sg13_lv_pmos w=240u l=0.13u ng=48 as=47.1p ad=45.6p ps=268.8u pd=258.2u

* VT_TP LEVEL
* Reference: 25 uA through XROT into a diode replica of the tuning device (same L, n-well on
* VDD, 2 uA a cell). VRT is the replica |Vgs| plus a 0.3 V offset. The 62 mV taken off the resistor
* cover the 55 mV that the replica runs above the cell threshold and the loop offset, so the
* level less the cell threshold is 0.3 V within 20 mV at every corner.
XPOT VRT YA VDDM VDDM sg13_lv_pmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XROT VRT STT VSS rppd w=0.5u l=18.255u ; (0.3 V - 62 mV) x 40 kohm/V less the 140 ohm heads, at 260 ohm/sq
XPRT VSS VSS STT VDD sg13_lv_pmos w=48u l=0.25u ng=48 as=9.42p ad=9.12p ps=68.84u pd=66.24u

* amplifier
* The pair senses VT_TP in both modes. While XNXT clamps VT_TP the pair is steered to XNAT and
* ET rests near VSS, so XPUT is at full drive as soon as XPWT closes. There is no sense switch
* onto VRT, because its charge pulls VRT down by 0.15 V at every rising MODE edge.
XNAT ET VRT TT VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; wide and short, so the tail keeps its headroom at slow_cold
XNBT DT VT_TP TT VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XPCT DT DT VDD VDD sg13_lv_pmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XPDT ET DT VDD VDD sg13_lv_pmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XNTT TT TAIL_A VSS VSS sg13_lv_nmos w=4u l=0.6u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u
XNLT DT TAIL_A VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; keeps the mirror conducting while VT_TP is clamped
XNMT ET TAIL_A VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* adaptive tail
* XPUS copies 1/40 of the XPUT current into the tail, so after a step the pair has the current
* to pull the large XPUT gate back up once VT_TP reaches VRT. At rest it adds under 1 uA.
XPUS AD ET UT VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNAD AD AD VSS VSS sg13_lv_nmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XNAM TT AD VSS VSS sg13_lv_nmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* overshoot sink
* XPGT copies 0.85 of the sense current against half the tail current, fixed and adaptive
* parts, so XNDT turns on only once VT_TP is above VRT. At 0.9 XNDT stays about 40 uA on at
* fast_hot, and a lower ratio leaves VT_TP longer above the level after a step, because only
* XRST then pulls it down.
XPGT GT DT VDD VDD sg13_lv_pmos w=10.2u l=0.3u ng=2 as=3.468p ad=1.938p ps=21.76u pd=10.96u
XNKT GT TAIL_A VSS VSS sg13_lv_nmos w=2u l=0.6u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
XNKA GT AD VSS VSS sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNJT GT TAIL_A VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNGT GT GT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNDT VT_TP GT VSS VSS sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u

* output
* The three 200 ohm feeds draw up to about 10 mA at a push-push to triple-push edge.
XPWT UT MODEB VDD VDD sg13_lv_pmos w=200u l=0.13u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u ; under 0.1 V at 7 mA
XPUT VT_TP ET UT VDD sg13_lv_pmos w=120u l=0.13u ng=30 as=24p ad=22.8p ps=140u pd=131.4u ; about 6 mA at slow_cold with ET near VSS
XCET ET VSS cap_cmim w=7u l=7u ; holds ET low while the supply ramps, so XPUT charges the feeds before VRT is up
XRST VT_TP VSS VSS rhigh w=0.5u l=26.9u
XNXT VT_TP MODEB VSS VSS sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u ; empties the three feeds

* VT_PP LEVEL
* Same reference as VT_TP, here with 57 mV off the resistor. VT_PP falls from VDD at a
* triple-push to push-push edge, so the sink has to be strong and let go at the level.
XPOP VRP YA VDDM VDDM sg13_lv_pmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XROP VRP STP VSS rppd w=0.5u l=18.645u ; (0.3 V - 57 mV) x 40 kohm/V less the heads
XPRP VSS VSS STP VDD sg13_lv_pmos w=48u l=0.25u ng=48 as=9.42p ad=9.12p ps=68.84u pd=66.24u

* amplifier
* The VRP side is split. XNAP drives EP against three quarters of the sense current (XPEP),
* and XNAS feeds the GP pull-down. XPCB runs near the XPUP density, so DB sits close to the EP
* level at every corner and the EP mirror adds little offset. The tail is off in triple-push.
XNAP EP VRP TP VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XNAS DA VRP TP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNBP DB VT_PP TP VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XPCB DB DB VDD VDD sg13_lv_pmos w=30u l=0.13u ng=5 as=6.6p ad=6.6p ps=38.2u pd=38.2u
XPEP EP DB VDD VDD sg13_lv_pmos w=22u l=0.13u ng=4 as=5.83p ad=4.18p ps=35.12u pd=23.52u
XPEH EP MODEB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds XPUP off in triple-push
XNUP WP TAIL_A VSS VSS sg13_lv_nmos w=5u l=0.6u ng=10 as=1.1p ad=0.95p ps=10.4u pd=8.8u ; about 100 uA
XNVP TP MODEB WP VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* sink
* GP is pulled up by a copy of the sense side and down by a mirror of XNAS, so XNDP pulls hard
* above the level. At rest it carries a few uA, and about 70 uA at fast_hot, class AB with
* XPUP. XCKP kicks GP up on the falling MODE edge. XNGP limits GP, so XNDP sinks at most about
* 35 times the GP current. XNKP holds GP down while the pair waits for VRP after the ramp.
XPCA DA DA VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPMP ND DA VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNMD ND ND VSS VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPGB GP DB VDD VDD sg13_lv_pmos w=26u l=0.13u ng=4 as=6.89p ad=4.94p ps=41.12u pd=27.52u
XNGA GP ND VSS VSS sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNKP GP TAIL_A VSS VSS sg13_lv_nmos w=1u l=0.6u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
XCKP MODEB GP cap_cmim w=7u l=7u
XNGL GP MODEI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNGP GP GP VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNDP VT_PP GP VSS VSS sg13_lv_nmos w=28u l=0.13u ng=7 as=5.92p ad=5.92p ps=34.96u pd=34.96u

* output
* XPUQ copies 1/40 of the XPUP current into the tail, as on VT_TP. The switched bleed sets the
* XPUP operating point in push-push and draws nothing in triple-push.
XPUP VT_PP EP VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XPUQ AP EP VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNAQ AP AP VSS VSS sg13_lv_nmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XNAR TP AP VSS VSS sg13_lv_nmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XCEP EP VSS cap_cmim w=5u l=5u ; holds EP low while the supply ramps
XNBL WB TAIL_A VSS VSS sg13_lv_nmos w=2u l=0.6u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u ; about 45 uA
XNBS VT_PP MODEB WB VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPXP VT_PP MODEB VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
.ends bias
