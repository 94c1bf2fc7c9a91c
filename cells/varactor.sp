* Port varactor: cap_cmim DC block, band section and tuning section on one gate node
.subckt varactor P VTUNE VBAND VTREF VDD VSS

* DC BLOCK
* 3.2 pF, about ten times the largest varactor capacitance
XCB P G cap_cmim w=45.9u l=45.9u

* GATE FEED
* about 670 ohm, so the three 3.2 pF blocks settle from a supply ramp within a few ns
XRG VTUNE G VSS rppd w=1u l=2.3u

* BAND SECTION
* Inverted in triple-push (source-drain at VDD) and depleted in push-push (at VSS).
* Cells of 4 fingers (1 um x 0.2 um): the RF model puts a fixed gate resistance on every device,
* so one large device would lose most of its Q.
XMB1 SB G SB VDD sg13_lv_pmos w=4u l=0.2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u rfmode=1
XMB2 SB G SB VDD sg13_lv_pmos w=4u l=0.2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u rfmode=1
XMB3 SB G SB VDD sg13_lv_pmos w=4u l=0.2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u rfmode=1
XMB4 SB G SB VDD sg13_lv_pmos w=4u l=0.2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u rfmode=1
XMB5 SB G SB VDD sg13_lv_pmos w=4u l=0.2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u rfmode=1
XMB6 SB G SB VDD sg13_lv_pmos w=4u l=0.2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u rfmode=1
XMB7 SB G SB VDD sg13_lv_pmos w=4u l=0.2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u rfmode=1
XMB8 SB G SB VDD sg13_lv_pmos w=4u l=0.2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u rfmode=1
XMB9 SB G SB VDD sg13_lv_pmos w=4u l=0.2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u rfmode=1
XMB10 SB G SB VDD sg13_lv_pmos w=4u l=0.2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u rfmode=1
XMB11 SB G SB VDD sg13_lv_pmos w=4u l=0.2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u rfmode=1
XMB12 SB G SB VDD sg13_lv_pmos w=4u l=0.2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u rfmode=1
XMB13 SB G SB VDD sg13_lv_pmos w=4u l=0.2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u rfmode=1
XMB14 SB G SB VDD sg13_lv_pmos w=4u l=0.2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u rfmode=1
XMB15 SB G SB VDD sg13_lv_pmos w=4u l=0.2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u rfmode=1
XCSB SB VSS cap_cmim w=36u l=36u

* TUNING SECTION
* source-drain on the replica level VTREF, so the C-V step sits inside 0 to 0.5 V of VTUNE
XMT1 ST G ST VDD sg13_lv_pmos w=4u l=0.2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u rfmode=1
XMT2 ST G ST VDD sg13_lv_pmos w=4u l=0.2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u rfmode=1
XMT3 ST G ST VDD sg13_lv_pmos w=4u l=0.2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u rfmode=1
XMT4 ST G ST VDD sg13_lv_pmos w=4u l=0.2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u rfmode=1
XMT5 ST G ST VDD sg13_lv_pmos w=4u l=0.2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u rfmode=1
XMT6 ST G ST VDD sg13_lv_pmos w=4u l=0.2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u rfmode=1
XMT7 ST G ST VDD sg13_lv_pmos w=4u l=0.2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u rfmode=1
XMT8 ST G ST VDD sg13_lv_pmos w=4u l=0.2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u rfmode=1
XMT9 ST G ST VDD sg13_lv_pmos w=4u l=0.2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u rfmode=1
XCST ST VSS cap_cmim w=36u l=36u

* LOCAL FEEDS
XRSB VBAND SB VSS rppd w=2u l=1u
XRST VTREF ST VSS rppd w=2u l=1u

* WIRE LOADS
XCWP P VSS cparasitic c=5f
XCWG G VSS cparasitic c=4f
.ends varactor
