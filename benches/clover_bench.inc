* Clover VCO testbench: supply, inputs, start-up noise, the macro, its load and the probe list

* DEFAULTS FOR RUNS BY HAND
.param vdd=1.2
.param mode_start=1 mode_end=1 t_step=100n vtune=0.25 noise_ua=8.84 iref_cap=1p

* SUPPLY
* 1 ns ramp behind 0.1 ohm and 1 nH of regulator output and supply lead
VS vs 0 pwl(0 0 1n {vdd})
RS vs vl 0.1
LS vl vdd 1n

* INPUTS
* MODE follows the supply ramp, then steps once at t_step with a 50 ps edge
VM vm 0 pwl(0 0 1n {mode_start*vdd} {t_step} {mode_start*vdd} {t_step+50p} {mode_end*vdd})
RM vm mode 1k
VT vt 0 {vtune}
RT vt vtune 50
* The reference reaches IREF through a pad, so the pin carries its ESD and lead capacitance.
II iref 0 pwl(0 0 1n 100u)
RI iref 0 1meg
CI iref 0 {iref_cap}

* MACRO AND LOAD
XDUT vdd 0 vtune mode iref out clover_vco
RL out 0 50

* START-UP NOISE
* Devices are silent in transient. Gaussian currents at the ports stand in for the collector
* shot noise of two HBTs (about 4e-11 A/rtHz, a new value every 10 ps, white to 50 GHz, which
* holds the density within 3 dB up to the push-push fundamental). Every new value is a breakpoint:
* at 5 ps they cost 18% of the run time and at 1 ps twice as much. trrandom draws from the run's
* .option seed, which every reset restores, so each run sees the same noise.
.param noise_ts=10p
IN1 0 xdut.p1 dc 0 trrandom(2 {noise_ts} 0 {noise_ua*1u} 0)
IN2 0 xdut.p2 dc 0 trrandom(2 {noise_ts} 0 {noise_ua*1u} 0)
IN3 0 xdut.p3 dc 0 trrandom(2 {noise_ts} 0 {noise_ua*1u} 0)

* PROBES
* Used by save after every reset (a save before reset is lost); wrdata writes all that is saved.
* Collectors are the ports and xdut.col, then emitters, bases, tuning gates and band gates. Inner
* nets of the tri_core are listed under their schematic and their extracted (flat) names, and
* save skips the form that the simulated view does not have.
.control
set probes = ( v(xdut.p1) v(xdut.p2) v(xdut.p3) v(out) v(vdd) i(vs) v(vtune) v(xdut.col)
+ v(xdut.xcore.xa.e1) v(xdut.xcore.xa.e2) v(xdut.xcore.xb.e1) v(xdut.xcore.xb.e2)
+ v(xdut.xcore.xc.e1) v(xdut.xcore.xc.e2) v(xdut.xbuf.e)
+ v(xdut.xcore.xa.b1) v(xdut.xcore.xa.b2) v(xdut.xcore.xb.b1) v(xdut.xcore.xb.b2)
+ v(xdut.xcore.xc.b1) v(xdut.xcore.xc.b2) v(xdut.xbuf.b)
+ v(xdut.xcore.xv1.g) v(xdut.xcore.xv2.g) v(xdut.xcore.xv3.g)
+ v(xdut.xcore.xv1.gb) v(xdut.xcore.xv2.gb) v(xdut.xcore.xv3.gb)
+ v(xdut.xcore.xa_e1) v(xdut.xcore.xa_e2) v(xdut.xcore.xb_e1) v(xdut.xcore.xb_e2)
+ v(xdut.xcore.xc_e1) v(xdut.xcore.xc_e2)
+ v(xdut.xcore.xa_b1) v(xdut.xcore.xa_b2) v(xdut.xcore.xb_b1) v(xdut.xcore.xb_b2)
+ v(xdut.xcore.xc_b1) v(xdut.xcore.xc_b2)
+ v(xdut.xcore.xv1_g) v(xdut.xcore.xv2_g) v(xdut.xcore.xv3_g)
+ v(xdut.xcore.xv1_gb) v(xdut.xcore.xv2_gb) v(xdut.xcore.xv3_gb) )
.endc
