* Cross-coupled npn13G2 core with capacitive base coupling
.subckt core PA PB BIAS TAIL HOLD VSS

* SWITCHING PAIR
* Nx=6 in all at 5.4 mA. Each side is six Nx=1 devices, because the kit draws the HBT area mismatch (10%)
* once per device whatever its size, and more draws narrow the port-capacitance spread that tips triple-push
* off its 120-degree pattern.
* The side's current peaks near 40 mA, and the kit gives each Nx=1 device about 28.5 ohm of emitter
* resistance. With four devices the peaks dropped about 0.28 V across it, the pulses flattened and triple-push
* reached only -19.2 dBm at tt and -23.7 dBm at slow_cold (VTUNE 0), about 5 and 6 dB less than with six.
* Their extra capacitance moves both bands down by about 3%, which the clover's branches take back.
XQ1A PA B1 E1 VSS npn13G2 Nx=1
XQ1B PA B1 E1 VSS npn13G2 Nx=1
XQ1C PA B1 E1 VSS npn13G2 Nx=1
XQ1D PA B1 E1 VSS npn13G2 Nx=1
XQ1E PA B1 E1 VSS npn13G2 Nx=1
XQ1F PA B1 E1 VSS npn13G2 Nx=1
XQ2A PB B2 E2 VSS npn13G2 Nx=1
XQ2B PB B2 E2 VSS npn13G2 Nx=1
XQ2C PB B2 E2 VSS npn13G2 Nx=1
XQ2D PB B2 E2 VSS npn13G2 Nx=1
XQ2E PB B2 E2 VSS npn13G2 Nx=1
XQ2F PB B2 E2 VSS npn13G2 Nx=1

* BASE COUPLING
* about 600 fF against about 110 fF of on-state base input, a coupling ratio near 0.85. The hard drive
* sharpens the collector current pulses: against 340 fF it gave 1.5 dB more third harmonic at OUT at the top
* of the triple-push band (tt), and it moves both bands down by 0.7 to 1%.
XCC1 PB B1 cap_cmim w=20u l=20u
XCC2 PA B2 cap_cmim w=20u l=20u

* BASE BIAS
* 1.5 kohm: about 13 uA of base current drops 20 mV. At 3 kohm the drop followed the HBTs' 5 ns warm-up,
* and the push-push run at slow_cold drifted through its window. The feed still loads the base far
* less than the coupling, and an off core's coupling capacitor sees only the junction.
XRB1 BIAS B1 VSS rppd w=0.5u l=2.9u
XRB2 BIAS B2 VSS rppd w=0.5u l=2.9u

* EMITTER RF GROUND
* Each HBT keeps its own emitter node, cap and tail. A shared emitter lets the two devices driven hardest
* starve the third phase after a MODE step into triple-push. 2.4 pF is 2.2 ohm at 30 GHz.
XCE1 E1 VSS cap_cmim w=40u l=40u
XCE2 E2 VSS cap_cmim w=40u l=40u

* EMITTER HOLD
* About 1 kohm to the 0.4 V hold level. With the base at VSS in push-push the off emitter stays near 0.4 V,
* so no off HBT sees more than about 1.2 V collector-emitter. At 2 kohm the off emitters crept up with a 5 ns
* time constant, and their junction capacitance moved the push-push output by 1% inside the window.
XRH1 HOLD E1 VSS rppd w=0.5u l=1.95u
XRH2 HOLD E2 VSS rppd w=0.5u l=1.95u

* TAILS
* 36 unit fingers of 5 um / 0.3 um at 150 uA each (5.4 mA), mirrored from the bias block. The port bench
* gives 2.1 to 2.5 times the port loss at slow_cold in triple-push, over the 2 sought.
XMT1 E1 TAIL VSS VSS sg13_lv_nmos w=180u l=0.3u ng=36 as=35.7p ad=34.2p ps=204.3u pd=193.7u
XMT2 E2 TAIL VSS VSS sg13_lv_nmos w=180u l=0.3u ng=36 as=35.7p ad=34.2p ps=204.3u pd=193.7u
.ends core
