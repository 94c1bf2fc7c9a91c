* Clover VCO harmonic rejection: both modes at VTUNE = 0.25 V from a supply ramp
.include cells/core.sp
.include cells/varactor.sp
.include cells/bias.sp
.include cells/buffer.sp
.include cells/tri_core.sp
.include cells/clover_vco.sp
.include passives/clover.sp
.include passives/bias_tee.sp
.include passives/cn_trap.sp
.include benches/clover_bench.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* RUN TIMES
* as the ramp runs of the vco bench
set tmax = 0.5p
set ramp_stop = 16n

* RUN TABLE
echo "run stop_s event_s" > runs.txt

* SUPPLY RAMP RUNS
foreach mode 1 0
  alterparam mode_start=$mode
  alterparam mode_end=$mode
  alterparam t_step=100n
  alterparam vtune=0.25
  reset
  save $probes
  echo "ramp_m{$mode}_v0.25 $ramp_stop 0" >> runs.txt
  tran $tmax $ramp_stop 0 $tmax
  wrdata ramp_m{$mode}_v0.25.txt all
  destroy all
end
.endc
.end
