* Port varactor bank: band section and two tuning sections behind cap_cmim DC blocks
.subckt varactor P VTUNE VBAND VT_TP VT_PP VDD VSS

* BAND SECTION
* Inverted in triple-push (source-drain at VDD) and depleted in push-push (at VSS). Its gate has its
* own DC block and sits at VSS, so it stays fully inverted at slow_cold whatever VTUNE does.
* Two cells, not four. The band section is inverted in triple-push, where it is fixed capacitance that
* narrows the triple-push range, so it is kept small once the drawn wiring adds its own.
XCBB P GB cap_cmim w=21.6u l=21.6u    ; 0.7 pF, kept from the four-cell section, now about eleven times the section
XRGB GB VSS VSS rppd w=1u l=1.6u      ; 500 ohm
XB SB GB VDD varactor_band

* TUNING SECTIONS
* Both on the VTUNE gate node G. The triple-push section tunes on VT_TP and is parked depleted
* (source-drain at VSS) in push-push. The push-push section tunes on VT_PP and is parked inverted
* (source-drain at VDD) in triple-push.
* Eleven cells each. The drawn tri_core adds about 50 fF a port in the triple-push pattern and 75 fF in
* the push-push one, which took the ranges at fast_hot to 6.7% and 5.6% with eight and seven cells
* (port bench on the extracted tri_core); eleven and eleven give about 7.6% and 7.9% there.
* XCBT is kept at 1.8 pF, about three times the two eleven-cell sections in triple-push, not ten. The
* port bench figures above include its divider loss, and the gates then settle to a few mV within 9 ns of the supply
* ramp through 500 ohm, which keeps the runs short.
XCBT P G cap_cmim w=34.6u l=34.6u     ; 1.8 pF
XRGT VTUNE G VSS rppd w=1u l=1.6u     ; 500 ohm, a shunt loss near 10% of the tank's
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
.ends varactor

* SECTIONS
* Cells of 8 fingers (1 um x 0.25 um), source and drain tied. The RF model puts a fixed gate
* resistance on every device, so larger cells lose Q. L = 0.25 um gives a raw inverted-to-depleted
* ratio near 3.1 at an inverted Q of 4.1 (29 GHz, tt). Cells of 4 fingers keep Q 5.7 but double
* the device count for about 0.5 dB more output.
* Each section is one cell with m= copies. The kit scales the mismatch of an instance by its
* whole area, m included, so the section draws once with the spread of its total area, and the
* whole VCO runs about 40% faster than with the copies as separate instances.
.subckt varactor_band S G VDD
XM S G S VDD sg13_lv_pmos w=8u l=0.25u ng=8 m=2 as=1.82p ad=1.52p ps=13.64u pd=11.04u rfmode=1
.ends varactor_band

.subckt varactor_tp S G VDD
XM S G S VDD sg13_lv_pmos w=8u l=0.25u ng=8 m=11 as=1.82p ad=1.52p ps=13.64u pd=11.04u rfmode=1
.ends varactor_tp

.subckt varactor_pp S G VDD
XM S G S VDD sg13_lv_pmos w=8u l=0.25u ng=8 m=11 as=1.82p ad=1.52p ps=13.64u pd=11.04u rfmode=1
.ends varactor_pp
