* Common-emitter npn13G2 output buffer, AC-coupled from CN
.subckt buffer IN OUT BUFB VDD VSS

* INPUT COUPLING
* 380 fF against about 120 fF of base input keeps 75% of the CN swing
XCI IN B cap_cmim w=16u l=16u

* BASE BIAS
XRB VDD B VSS rppd w=0.5u l=7.7u

* AMPLIFIER
* Nx=4 at 5.7 mA, near the core's own density and the 7 mW of the buffer budget
XQ OUT B E VSS npn13G2 Nx=4

* EMITTER RF GROUND AND TAIL
* 38 unit fingers of the core tail at 150 uA each
XCE E VSS cap_cmim w=25.6u l=25.6u
XMT E BUFB VSS VSS sg13_lv_nmos w=190u l=0.3u ng=38 as=37.6p ad=36.1p ps=215.1u pd=204.5u

* WIRE LOADS
XCWB B VSS cparasitic c=4f
XCWE E VSS cparasitic c=6f
XCWO OUT VSS cparasitic c=6f
.ends buffer
