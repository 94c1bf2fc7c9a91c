* Port varactor: cap_cmim DC block, band section and tuning section on one gate node
.subckt varactor P VTUNE VBAND VTREF VDD VSS

* DC BLOCK
XCB P G cap_cmim w=40u l=40u

* GATE FEED
XRG VTUNE G VSS rppd w=1u l=2.3u

* BAND SECTION
* inverted in triple-push (source-drain at VDD), depleted in push-push (at VSS)
XMB SB G SB VDD sg13_lv_pmos w=48u l=0.2u ng=48 as=14.4p ad=13.7p ps=110u pd=100u rfmode=1
XCSB SB VSS cap_cmim w=36u l=36u

* TUNING SECTION
* source-drain on the replica level VTREF, so the C-V step sits inside 0 to 0.5 V of VTUNE
XMT ST G ST VDD sg13_lv_pmos w=24u l=0.2u ng=24 as=7.2p ad=6.8p ps=55u pd=50u rfmode=1
XCST ST VSS cap_cmim w=36u l=36u

* LOCAL FEEDS
XRSB VBAND SB VSS rppd w=2u l=1u
XRST VTREF ST VSS rppd w=2u l=1u

* WIRE LOADS
XCWP P VSS cparasitic c=5f
XCWG G VSS cparasitic c=4f
.ends varactor
