Design review
=============

The plan was reviewed twice before design work and once after the first whole circuit, by reading and hand calculation. The table keeps each finding with its severity, the fix taken in the design, and the run or test that covers it. Rows 1 to 8 are the first review of the plan, rows 9 to 12 the second, rows 13 to 22 the review after the first whole circuit, rows 23 to 31 the review after the circuit at full strength, and row 32 a finding on the drawn circuit. Runs are the sign-off benches in signoff/clover_vco.toml unless another file is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - One varactor with a fixed level on its other side cannot separate the two modes' windows when VTUNE spans the whole supply. Push-push then sits in depletion and does not tune.
     - serious
     - VTUNE spans 0 to 0.5 V. A band section switches between VDD and VSS with the mode, and the tuning sections are parked by the mode (cells/varactor.sp, cells/bias.sp).
     - range_pp and range_tp rows of the vco bench, port bench
   * - 2
     - The varactor ratio budget did not close. Short sg13_lv devices are limited by overlap capacitance and long ones by Q.
     - serious
     - The trade-off note weighs band-section length and size against tank Q and core current. The unreachable ratio is reported with its figures, and the overlap row stays pending.
     - doc/band_ratio.md, tables/tradeoff.csv, overlap row
   * - 3
     - The overlap margin was smaller than the slow_cold shift of the fixed capacitances.
     - serious
     - Not fixed, because the overlap is not reached at tt either (-9.3% in the trade-off). The row runs at every corner and stays pending.
     - overlap row at every corner
   * - 4
     - A core current set from the power budget drives about twice the budgeted swing and saturates the HBTs at slow_cold.
     - serious
     - Superseded by finding 13. The core is sized from the port loss, and the vco bench prints the port amplitude and Vbc of every run.
     - amp_v and vbc_peak_v of every vco run, vce_peak row
   * - 5
     - Off cores switched at base and tail exceed 1.6 V Vce in push-push.
     - serious
     - Superseded by finding 20: bases to VSS and emitters held near 0.4 V.
     - vce_peak row at fast_hot over every run, both MODE steps included
   * - 6
     - A current-source tail removes the wanted harmonic current from CN.
     - serious
     - Every HBT has its own emitter node with 2.4 pF of cap_cmim and its own tail.
     - pout_pp and pout_tp rows
   * - 7
     - Starting from VDD = 0 can stall npn13G2 self-heating, worst at -40 C.
     - serious
     - Self-heating is kept on. Every bench runs with trapezoidal integration at reltol 1e-3 (doc/failures.md).
     - startup_ramp row at slow_cold
   * - 8
     - Short transients cannot judge 10 ns start-up rows.
     - moderate
     - One event per run. The settled window opens 12 ns after it, at least 30 periods long, and figures fail when the frequency or the wanted harmonic still moves by 1%.
     - startup rows, the settled check and its cases in tests/test_wave_run.py and tests/test_bench_posts.py
   * - 9
     - A MODE step into triple-push can stay in the push-push pattern while the start-up figure passes against its own residual level.
     - serious
     - Each HBT has its own tail and emitter cap. The step start-up is judged against the ramp-started run at the same VTUNE, and a triple-push run fails unless its ports are within 10 degrees of 120-degree spacing.
     - step_start_ns and the port spacing of every triple-push run, tests/test_bench_posts.py (uneven ports, step against its reference)
   * - 10
     - The rejection figure left out the harmonics that the cancellation does not remove (4f in push-push, 6f in triple-push).
     - serious
     - Rejection compares the wanted harmonic with every other harmonic up to twice its order.
     - rejection rows, the rejection cases in tests/test_wave_figures.py and tests/test_bench_posts.py
   * - 11
     - The varactor gates cannot settle within 10 ns of a supply ramp through a 1 kohm VTUNE source and large DC blocks.
     - serious
     - VTUNE is driven from 50 ohm, each gate feed is 500 ohm and each block five times its sections. A run's window opens only once every gate is within 20 mV of its level.
     - gate_settle_ns of every run, tests/test_run_checks.py and tests/test_bench_posts.py
   * - 12
     - One tuning section cannot give the two capacitance swings of the tank budget.
     - moderate
     - Each band has its own tuning section, parked at a flat end of its curve in the other mode.
     - range_pp and range_tp rows, port bench
   * - 13
     - The triple-push current budget ignored the vector sum, so the first cut reached 0.10 V at the ports and -33 to -36 dBm at OUT.
     - serious
     - Each HBT carries 5.4 mA (Nx = 4) with a coupling ratio near 0.75. The margin over the port loss is 1.9 at slow_cold in triple-push at VTUNE 0.5 V and 1.8 to 2.2 at tt, short of the 2 and 3 asked for (signoff/pending).
     - port bench, pout rows, startup rows at slow_cold
   * - 14
     - Bias start-up is slower than the whole start-up budget (tails 6.5 ns after the ramp).
     - serious
     - Each tail line is driven by a loop with a pull-up from VDD, and the reference current enters at the loop's comparison node. With the present core, buffer and varactor loads TAIL_A, both base lines and VBAND settle within 2.2 ns of the ramp and of either MODE edge at every corner, on 0.94 mA at tt. HOLD after the ramp (3.0 to 3.2 ns), TAIL_BC after a rising edge (2.1 to 3.9 ns) and VT_TP and VT_PP at slow_cold or fast_hot still miss the 3 ns and 2 ns limits (Design failures, Bias lines still over their settling limits; bias_settling in signoff/pending).
     - benches/bias.sp (settling times at each corner), startup_ramp
   * - 15
     - The MODE step runs measured a second ramp, because the step came at 6 ns.
     - serious
     - The step comes 16 ns after the ramp, once the first mode's settled window has closed, so the step run also serves as the ramp run of its first mode at VTUNE 0.25 V.
     - startup_step
   * - 16
     - Triple-push balanced slowly, so rejection read 9 to 10 dBc in the window.
     - serious
     - Stronger cores and the 120-degree check on every triple-push run.
     - rejection rows, port spacing of every triple-push run
   * - 17
     - An aborted transient passes as a short run.
     - serious
     - The deck writes every run's stop time to a run table, and a run that ends before it fails.
     - tests/test_run_checks.py and tests/test_bench_posts.py (a clean file cut at a row boundary)
   * - 18
     - The parked bank needs L of at least 0.25 um.
     - serious
     - The band and tuning sections use L = 0.25 um. The trade-off note gives the ratio for 0.25 to 0.45 um.
     - doc/band_ratio.md, overlap row
   * - 19
     - Peak-fT density gives too little gm, and shared-gate inverted sections lose their flat top at slow_cold.
     - serious
     - The cores run at 1.35 mA per Nx, below the fT peak. The band section has its own block with its gate at VSS.
     - port bench at slow_cold, pdc_tp row
   * - 20
     - Reverse-biased off cores bring back the Vce failure when their emitters are discharged.
     - serious
     - The bases of cores B and C go to VSS and their emitters are held near 0.4 V through about 1 kohm from the HOLD level.
     - vce_peak row at fast_hot, off-emitter voltages printed by the vco bench
   * - 21
     - The vco deck would pass its time-out.
     - serious
     - 8-finger varactor cells, start-up noise sampled every 10 ps, trapezoidal integration at 0.5 ps and 16 ns ramp runs bring a run to 12 to 13 s per simulated ns (signoff run, eight decks at a time). The step runs carry the 0.25 V ramp runs, so a corner's vco deck simulates 126 ns and takes 25 to 28 minutes of its 60, and the whole run 141 CPU minutes.
     - CI time
   * - 22
     - The gates cannot settle in 5 ns without loading the tank.
     - moderate
     - Feeds of 500 ohm and blocks of five times their sections, and start-up judged on the envelope.
     - gate_settle_ns of every run
   * - 23
     - The core tails run in triode at slow_cold, and HOLD feeds the on emitters, so triple-push output is -24.2 dBm at VTUNE 0 there.
     - serious
     - Partly fixed. HOLD is switched off in triple-push and serves only cores B and C, and the tail replica's drain is held at the core A emitter level, so the tails carry the replica current in triode too (5.02 mA at slow_cold against 4.28 mA before). The output loss itself came from the HBTs' emitter resistance, and six Nx=1 devices a side in place of four give -17.3 dBm at slow_cold (doc/failures.md, Triple-push output at slow_cold). The tails still sit 0.066 V into triode at slow_cold.
     - pout_tp row at every corner, margin and ihold lines of benches/bias.sp, tail_headroom in signoff/pending
   * - 24
     - Triple-push is unbalanced with no mismatch, because core A's tail and base come from loops of their own that cores B and C copy.
     - serious
     - One tail line and one base line for all three cores in triple-push. Cores B and C take TAIL_A through a wide transmission gate and BIAS_A through the base switch, and the tail loop's drive doubles in triple-push with its load. With no mismatch every triple-push run is within 0.07 degrees of 120 and at least 31.0 dBc at every corner (signoff run of commit 4a0d189).
     - phase error and rejection of every triple-push vco run, rejection bench
   * - 25
     - The bench supply is an ideal RF ground, and the macro has no decoupling.
     - serious
     - 1 nH and 0.1 ohm of lead in benches/clover_bench.inc, and about 25 pF of cap_cmim with 6 ohm of rsil damping in cells/clover_vco.sp.
     - every vco and rejection run, startup_step row
   * - 26
     - An open MODE pin is held only by a keeper that needs the pin already low, and its bench case has no pad capacitance.
     - serious
     - An always-on pull-down of about 2 uA beside the keeper. The open-pin case of the bias bench carries the kit's bondpad and ESD diodes and 80 fF to VDD, because the kit's bondpad model holds no capacitance.
     - mode_open_v of benches/bias.sp at every corner
   * - 27
     - The bias current is reported without HOLD and the base currents.
     - moderate
     - The bias bench prints the block's own supply current with HOLD and base currents apart (iblock, ihold, ibase).
     - benches/bias.sp
   * - 28
     - Feedback loops of the bias block have no stability figure.
     - serious
     - benches/loops.py breaks each loop at one gate node (the tail line at the replica gate, HOLD in push-push, both level amplifiers) and combines voltage and current injection into the return ratio, in both modes. The worst loop has 47.4 degrees, at fast_hot.
     - stability row at every corner, tests/test_loops.py
   * - 29
     - The 3 ns bias target drove the size of the bias block.
     - moderate
     - The target is retired, and the start-up rows judge the block. The TAIL_BC loop, its follower and clamp and the HBT cascode level are gone (about 25 devices), and the block draws 0.64 mA at tt in triple-push.
     - startup rows
   * - 30
     - The band ratio was attacked one lever at a time.
     - serious
     - One combined attempt, recorded with the port bench before and after. Its bank half gave -6.5% at tt and cost 5 dB of triple-push output, and its bias half broke push-push, so neither is kept.
     - doc/band_ratio.md, overlap and main_typical rows
   * - 31
     - The measurement code accepted a value cut inside its exponent, and the settled check read only about two thirds of the movement across the window.
     - moderate
     - Only ngspice's number format is read, with one mantissa length a file. The settled check takes the larger of a line fitted over the whole window and the spread of its piece means.
     - tests/test_meas_reader.py, tests/test_wave_figures.py
   * - 32
     - IREF was the tail loop's comparison node, so pin capacitance rang the tail line (fast_hot, 200 fF, start-up 10.04 ns).
     - serious
     - Common-gate input XNRC, and 1 pF on IREF in the transient and loop benches.
     - startup rows, stability row
