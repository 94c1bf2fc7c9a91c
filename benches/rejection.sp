* Clover VCO harmonic rejection: both modes at VTUNE = 0.25 V from a supply ramp
.include cells/core.sp
.include cells/varactor.sp
.include cells/bias.sp
.include cells/buffer.sp
.include cells/tri_core.sp
.include cells/clover_vco.sp
.include passives/clover.sp
.include passives/bias_tee.sp

.param vdd=1.2
.options method=gear reltol=1e-3
.param mode_start=1 mode_end=1 t_step=100n vtune=0.25 noise_ua=28

* SUPPLY
* 1 ns ramp through 0.1 ohm of supply lead
VS vs 0 pwl(0 0 1n {vdd})
RS vs vdd 0.1

* INPUTS
VM vm 0 pwl(0 0 1n {mode_start*vdd} {t_step} {mode_start*vdd} {t_step+50p} {mode_end*vdd})
RM vm mode 1k
VT vt 0 {vtune}
RT vt vtune 50
II iref 0 pwl(0 0 1n 100u)
RI iref 0 1meg

XDUT vdd 0 vtune mode iref out clover_vco
RL out 0 50

* START-UP NOISE
* Devices are silent in transient. Seeded gaussian currents at the ports stand in for the
* collector shot noise of two HBTs (about 4e-11 A/rtHz, sampled every 1 ps).
IN1 0 xdut.p1 dc 0 trrandom(2 1p 0 {noise_ua*1u} 0)
IN2 0 xdut.p2 dc 0 trrandom(2 1p 0 {noise_ua*1u} 0)
IN3 0 xdut.p3 dc 0 trrandom(2 1p 0 {noise_ua*1u} 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.p1) v(xdut.p2) v(xdut.p3) v(out) v(vtune)

foreach mode 1 0
  alterparam mode_start=$mode
  alterparam mode_end=$mode
  reset
  tran 0.25p 12.4n 0 0.25p
  wrdata ramp_m{$mode}.txt v(xdut.p1) v(xdut.p2) v(xdut.p3) v(out) v(vtune)
  destroy all
end
echo "rejection_runs = 2"
.endc
.end
