* Clover VCO: both modes from a supply ramp at three tunings, and both MODE steps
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
save v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.cn) v(out) v(vdd) i(VS) v(xdut.col)
+ v(xdut.xcore.xa.e1) v(xdut.xcore.xa.e2) v(xdut.xcore.xb.e1) v(xdut.xcore.xb.e2)
+ v(xdut.xcore.xc.e1) v(xdut.xcore.xc.e2) v(xdut.xbuf.e)
+ v(xdut.xcore.xa.b1) v(xdut.xcore.xa.b2) v(xdut.xcore.xb.b1) v(xdut.xcore.xb.b2)
+ v(xdut.xcore.xc.b1) v(xdut.xcore.xc.b2) v(xdut.xbuf.b)
+ v(xdut.xcore.xv1.g) v(xdut.xcore.xv2.g) v(xdut.xcore.xv3.g) v(vtune)

* SUPPLY RAMP RUNS
foreach mode 1 0
  foreach tune 0 0.25 0.5
    alterparam mode_start=$mode
    alterparam mode_end=$mode
    alterparam t_step=100n
    alterparam vtune=$tune
    reset
    tran 0.25p 12.4n 0 0.25p
    wrdata ramp_m{$mode}_v{$tune}.txt v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.cn) v(out) v(vdd) i(VS) v(xdut.col) v(xdut.xcore.xa.e1) v(xdut.xcore.xa.e2) v(xdut.xcore.xb.e1) v(xdut.xcore.xb.e2) v(xdut.xcore.xc.e1) v(xdut.xcore.xc.e2) v(xdut.xbuf.e) v(xdut.xcore.xa.b1) v(xdut.xcore.xa.b2) v(xdut.xcore.xb.b1) v(xdut.xcore.xb.b2) v(xdut.xcore.xc.b1) v(xdut.xcore.xc.b2) v(xdut.xbuf.b) v(xdut.xcore.xv1.g) v(xdut.xcore.xv2.g) v(xdut.xcore.xv3.g) v(vtune)
    destroy all
  end
end

* MODE STEP RUNS
* the step comes 6 ns after the ramp, then 10 ns and the settled window
foreach dir 01 10
  if $dir eq 01
    alterparam mode_start=0
    alterparam mode_end=1
  else
    alterparam mode_start=1
    alterparam mode_end=0
  end
  alterparam t_step=6n
  alterparam vtune=0.25
  reset
  tran 0.25p 17.4n 0 0.25p
  wrdata step_{$dir}.txt v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.cn) v(out) v(vdd) i(VS) v(xdut.col) v(xdut.xcore.xa.e1) v(xdut.xcore.xa.e2) v(xdut.xcore.xb.e1) v(xdut.xcore.xb.e2) v(xdut.xcore.xc.e1) v(xdut.xcore.xc.e2) v(xdut.xbuf.e) v(xdut.xcore.xa.b1) v(xdut.xcore.xa.b2) v(xdut.xcore.xb.b1) v(xdut.xcore.xb.b2) v(xdut.xcore.xc.b1) v(xdut.xcore.xc.b2) v(xdut.xbuf.b) v(xdut.xcore.xv1.g) v(xdut.xcore.xv2.g) v(xdut.xcore.xv3.g) v(vtune)
  destroy all
end
echo "vco_runs = 8"
.endc
.end
