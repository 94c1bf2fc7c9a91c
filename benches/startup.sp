* Drawn tri_core start-up: both modes from a supply ramp with the lumped clover, CN trap and buffer
.include cells/buffer.sp
.include cells/clover_vco.sp
.include passives/clover.sp
.include passives/bias_tee.sp
.include passives/cn_trap.sp
.include benches/clover_bench.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The tri_core's inner nets are not probed, so the drawn and the schematic view run alike.
set probes = ( v(xdut.p1) v(xdut.p2) v(xdut.p3) v(out) v(vdd) i(vs) v(vtune) )
set tmax = 0.5p
set stop = 16n

echo "run stop_s event_s" > runs.txt
foreach mode 1 0
  alterparam mode_start=$mode
  alterparam mode_end=$mode
  alterparam t_step=100n
  alterparam vtune=0.25
  reset
  save $probes
  echo "ramp_m{$mode} $stop 0" >> runs.txt
  tran $tmax $stop 0 $tmax
  wrdata ramp_m{$mode}.txt all
  destroy all
end
.endc
.end
