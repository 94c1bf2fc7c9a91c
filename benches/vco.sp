* Clover VCO: both modes from a supply ramp at three tunings, and both MODE steps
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
* With trapezoidal integration a 0.5 ps step limit reads the triple-push output within 0.1 dB
* and 0.01% of gear at 0.25 ps, at half the run time.
* The window opens 12 ns after the event, because the HBTs warm up with a 5 ns thermal time
* constant. 16 ns leaves about 130 periods in it.
* A MODE step comes after the first mode has settled and its window has closed, then 12 ns
* and the window.
set tmax = 0.5p
set ramp_stop = 16n
set step_at = 16n
set step_stop = 31n

* RUN TABLE
* Every run's stop and event time go to runs.txt before it starts, for the post script.
* Up to the step, a step run is the supply-ramp run of its first mode at VTUNE 0.25 V, so that
* run is not repeated: its line names the step run whose file holds it.
echo "run stop_s event_s" > runs.txt

* SUPPLY RAMP RUNS
foreach mode 1 0
  foreach tune 0 0.5
    alterparam mode_start=$mode
    alterparam mode_end=$mode
    alterparam t_step=100n
    alterparam vtune=$tune
    reset
    save $probes
    echo "ramp_m{$mode}_v{$tune} $ramp_stop 0" >> runs.txt
    tran $tmax $ramp_stop 0 $tmax
    wrdata ramp_m{$mode}_v{$tune}.txt all
    destroy all
  end
end

* MODE STEP RUNS
foreach dir 01 10
  if $dir eq 01
    alterparam mode_start=0
    alterparam mode_end=1
    set start = 0
  else
    alterparam mode_start=1
    alterparam mode_end=0
    set start = 1
  end
  alterparam t_step=$step_at
  alterparam vtune=0.25
  reset
  save $probes
  echo "step_{$dir} $step_stop $step_at" >> runs.txt
  echo "ramp_m{$start}_v0.25 $step_at 0 step_{$dir}" >> runs.txt
  tran $tmax $step_stop 0 $tmax
  wrdata step_{$dir}.txt all
  destroy all
end
.endc
.end
