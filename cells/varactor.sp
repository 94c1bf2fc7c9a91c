* Port varactor bank: band section and two tuning sections behind cap_cmim DC blocks
.subckt varactor P VTUNE VBAND VT_TP VT_PP VDD VSS

* BAND SECTION
* Inverted in triple-push (source-drain at VDD) and depleted in push-push (at VSS). Its gate has its
* own DC block and sits at VSS, so it stays fully inverted at slow_cold whatever VTUNE does.
XCBB P GB cap_cmim w=31.6u l=31.6u    ; 1.5 pF, ten times the section
XRGB GB VSS VSS rppd w=1u l=1.6u      ; 500 ohm
XB SB GB VDD varactor_band

* TUNING SECTIONS
* Both on the VTUNE gate node G. The triple-push section tunes on VT_TP and is parked depleted
* (source-drain at VSS) in push-push. The push-push section tunes on VT_PP and is parked inverted
* (source-drain at VDD) in triple-push.
* The gate feed is 250 ohm, not 500. Behind the 4 pF block the gate tail at 500 ohm (about 2.7 ns)
* still moved the push-push output by 1.5% between 12 and 16 ns after the ramp. 250 ohm costs about
* 1.5 mS of port loss in each mode.
XCBT P G cap_cmim w=51.4u l=51.4u     ; 4.0 pF, ten times both sections in triple-push
XRGT VTUNE G VSS rppd w=2u l=1.6u     ; 250 ohm
XT ST G VDD varactor_tp
XP SP G VDD varactor_pp

* SECTION FEEDS
* 200 ohm against the local decoupling settles each source-drain level within 1 ns. At 1 kohm the
* triple-push section's level still moved the frequency by 1% between 10 and 16 ns after the ramp.
XRSB VBAND SB VSS rppd w=2u l=1.28u
XRST VT_TP ST VSS rppd w=2u l=1.28u
XRSP VT_PP SP VSS rppd w=2u l=1.28u
XCSB SB VSS cap_cmim w=40u l=40u
XCST ST VSS cap_cmim w=50u l=50u
XCSP SP VSS cap_cmim w=40u l=40u

* WIRE LOADS
XCWP P VSS cparasitic c=8f                ; leads across both blocks
XCWG G VSS cparasitic c=4f
XCWB GB VSS cparasitic c=3f
.ends varactor

* SECTIONS
* Source and drain tied, n-well at VDD. The RF model puts a fixed gate resistance on every instance
* (divided by m), so a section is built from small cells. Each section is one instance with m, which
* simulates as fast as one device and shares one mismatch draw, harmless inside a section.
* Band section at L = 0.30 um in cells of 4 fingers (1 um x 0.30 um, 150 fF inverted at 32 GHz, Q 3.6,
* 46 fF depleted at 40 GHz, tt). Cells of 8 fingers give a port ratio only 0.01 higher at Q 2.7.
.subckt varactor_band S G VDD
XM S G S VDD sg13_lv_pmos w=4u l=0.30u ng=4 m=8 as=1.06p ad=0.76p ps=8.12u pd=5.52u rfmode=1
.ends varactor_band

* Tuning sections at L = 0.25 um in cells of 8 fingers (1 um x 0.25 um), raw ratio near 3.1 at an
* inverted Q of 4.1 (29 GHz, tt)
.subckt varactor_tp S G VDD
XM S G S VDD sg13_lv_pmos w=8u l=0.25u ng=8 m=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u rfmode=1
.ends varactor_tp

.subckt varactor_pp S G VDD
XM S G S VDD sg13_lv_pmos w=8u l=0.25u ng=8 m=6 as=1.82p ad=1.52p ps=13.64u pd=11.04u rfmode=1
.ends varactor_pp
