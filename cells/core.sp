* Cross-coupled npn13G2 core with capacitive base coupling
.subckt core PA PB BIAS TAIL VSS

* SWITCHING PAIR
* Nx=4 peaks near 2.5 mA (fT about 345 GHz at tt), so 1.8 mA sits just below the peak
XQ1 PA B1 E1 VSS npn13G2 Nx=4
XQ2 PB B2 E2 VSS npn13G2 Nx=4

* BASE COUPLING
* about 125 fF against about 70 fF of on-state base input, a coupling ratio near 0.65
XCC1 PB B1 cap_cmim w=9u l=9u
XCC2 PA B2 cap_cmim w=9u l=9u

* BASE BIAS
* 3 kohm: the base current of about 4 uA drops only 12 mV, and the feed loads each base far less than the coupling
XRB1 BIAS B1 VSS rppd w=0.5u l=5.8u
XRB2 BIAS B2 VSS rppd w=0.5u l=5.8u

* EMITTER RF GROUND
* Each HBT keeps its own emitter node, cap and tail. A shared emitter lets the two devices driven hardest
* starve the third phase after a MODE step into triple-push.
XCE1 E1 VSS cap_cmim w=25.6u l=25.6u
XCE2 E2 VSS cap_cmim w=25.6u l=25.6u

* TAILS
* 12 fingers of 5 um / 0.3 um at 150 uA each, mirrored from the bias block; Vdsat near 0.1 V leaves
* the tail in saturation down to the 0.15 V left at slow_cold
XMT1 E1 TAIL VSS VSS sg13_lv_nmos w=60u l=0.3u ng=12 as=12.9p ad=11.4p ps=75.2u pd=64.6u
XMT2 E2 TAIL VSS VSS sg13_lv_nmos w=60u l=0.3u ng=12 as=12.9p ad=11.4p ps=75.2u pd=64.6u

* WIRE LOADS
* base and emitter routing of the drawn pair, estimated at 4 fF and 6 fF
XCW1 B1 VSS cparasitic c=4f
XCW2 B2 VSS cparasitic c=4f
XCW3 E1 VSS cparasitic c=6f
XCW4 E2 VSS cparasitic c=6f
.ends core
