* Common-emitter npn13G2 output buffer, AC-coupled from CN
.subckt buffer IN OUT BUFB VDD VSS

* INPUT COUPLING
* 200 fF against about 50 fF of base input keeps 80% of the CN swing
XCI IN B cap_cmim w=11.4u l=11.4u

* BASE BIAS
XRB VDD B VSS rppd w=0.5u l=7.7u

* AMPLIFIER
* Nx=4 at about 3 mA: twice the gm of Nx=2 at this current, for 4 dB more output
XQ OUT B E VSS npn13G2 Nx=4

* EMITTER RF GROUND AND TAIL
* 20 unit fingers of the core tail at 150 uA each
XCE E VSS cap_cmim w=25.6u l=25.6u
XMT E BUFB VSS VSS sg13_lv_nmos w=100u l=0.3u ng=20 as=21.4p ad=19p ps=123u pd=108u

* WIRE LOADS
XCWB B VSS cparasitic c=4f
XCWE E VSS cparasitic c=6f
XCWO OUT VSS cparasitic c=6f
.ends buffer
