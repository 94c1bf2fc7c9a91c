* Series trap at the triple-push second harmonic, from CN to VSS
* Lumped model: the kit has no inductor model, so L and its loss resistor are ideal elements here.
.subckt cn_trap CN VSS

* TRAP
* 100 pH and 61 fF resonate at 64.4 GHz, the triple-push second harmonic at band centre.
* Q = 12 leaves 3.4 ohm at the notch.
LT CN NT 100p
RT NT NC 3.37
XCT NC VSS cap_cmim w=6.3u l=6.3u
.ends cn_trap
