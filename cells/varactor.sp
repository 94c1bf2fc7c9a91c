* Port varactor: cap_cmim DC block, band section and tuning section on one gate node
.subckt varactor P VTUNE VBAND VTREF VDD VSS

* DC BLOCK
* 3.2 pF, about ten times the largest varactor capacitance
XCB P G cap_cmim w=45.9u l=45.9u

* GATE FEED
* about 410 ohm, so the three 3.2 pF blocks settle within 10 ns of a supply ramp to a few mV
XRG VTUNE G VSS rppd w=1u l=1.3u

* BAND SECTION
* Inverted in triple-push (source-drain at VDD) and depleted in push-push (at VSS).
* Cells of 12 fingers (1 um x 0.2 um). The RF model puts a fixed gate resistance on every device,
* so one large device would lose most of its Q. Cells of 4 fingers keep more Q but triple the
* transient run time of the whole VCO.
XMB1 SB G SB VDD sg13_lv_pmos w=12u l=0.2u ng=12 as=3.2p ad=2.3p ps=24u pd=16.6u rfmode=1
XMB2 SB G SB VDD sg13_lv_pmos w=12u l=0.2u ng=12 as=3.2p ad=2.3p ps=24u pd=16.6u rfmode=1
XMB3 SB G SB VDD sg13_lv_pmos w=12u l=0.2u ng=12 as=3.2p ad=2.3p ps=24u pd=16.6u rfmode=1
XMB4 SB G SB VDD sg13_lv_pmos w=12u l=0.2u ng=12 as=3.2p ad=2.3p ps=24u pd=16.6u rfmode=1
XMB5 SB G SB VDD sg13_lv_pmos w=12u l=0.2u ng=12 as=3.2p ad=2.3p ps=24u pd=16.6u rfmode=1
XCSB SB VSS cap_cmim w=36u l=36u

* TUNING SECTION
* source-drain on the replica level VTREF, so the C-V step sits inside 0 to 0.5 V of VTUNE
XMT1 ST G ST VDD sg13_lv_pmos w=12u l=0.2u ng=12 as=3.2p ad=2.3p ps=24u pd=16.6u rfmode=1
XMT2 ST G ST VDD sg13_lv_pmos w=12u l=0.2u ng=12 as=3.2p ad=2.3p ps=24u pd=16.6u rfmode=1
XMT3 ST G ST VDD sg13_lv_pmos w=12u l=0.2u ng=12 as=3.2p ad=2.3p ps=24u pd=16.6u rfmode=1
XCST ST VSS cap_cmim w=36u l=36u

* LOCAL FEEDS
XRSB VBAND SB VSS rppd w=2u l=1u
XRST VTREF ST VSS rppd w=2u l=1u

* WIRE LOADS
XCWP P VSS cparasitic c=5f
XCWG G VSS cparasitic c=4f
.ends varactor
