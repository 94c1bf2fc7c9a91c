Design review
=============

The plan was reviewed before design work by reading and hand calculation. The table keeps each finding with its severity, the fix taken in the design, and the run that covers it. Runs are the sign-off benches in signoff/clover_vco.toml unless another file is named.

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
     - VTUNE spans 0 to 0.5 V. A band section (source-drain at VDD in triple-push, at VSS in push-push) and a tuning section on VTREF share one gate node (cells/varactor.sp, cells/bias.sp).
     - varactor tables at three corners (scripts/tables.py), range_pp and range_tp rows of the vco bench
   * - 2
     - The varactor ratio budget did not close. Short sg13_lv devices are limited by overlap capacitance and long ones by Q.
     - serious
     - The varactor table decides the geometry (L = 0.2 um, 1 um fingers). The unreachable ratio is reported with its analysis, and the overlap row stays pending.
     - doc/band_ratio.md, tables/band_ratio.csv, overlap row
   * - 3
     - The overlap margin was smaller than the slow_cold shift of the fixed capacitances.
     - serious
     - Not fixed, because the overlap is not reached at tt either. The row is run at every corner and listed as pending.
     - overlap row at every corner
   * - 4
     - A core current set from the power budget drives about twice the budgeted swing and saturates the HBTs at slow_cold.
     - serious
     - Core current is set from the port amplitude (about 2.8 mA per HBT for 0.3 V in triple-push).
     - port amplitude and vbc_peak_v printed by the vco bench, vce_peak row
   * - 5
     - Off cores switched at base and tail exceed 1.6 V Vce in push-push.
     - serious
     - Cores B and C are switched off at their tails only, with their base bias kept on.
     - vce_peak row at fast_hot over every run, both MODE steps included
   * - 6
     - A current-source tail removes the wanted harmonic current from CN.
     - serious
     - Every HBT has its own emitter node with 1 pF of cap_cmim and its own tail.
     - pout_pp and pout_tp rows
   * - 7
     - Starting from VDD = 0 can stall npn13G2 self-heating, worst at -40 C.
     - serious
     - Self-heating is kept on. The stall that appeared was cured with reltol=1e-3 (doc/failures.md).
     - startup_ramp row at slow_cold
   * - 8
     - Short transients cannot judge 10 ns start-up rows.
     - moderate
     - One event per run, 10 ns after it and a settled window of more than 30 periods. Figures fail when the frequency or the envelope still moves by 1%.
     - startup rows, the settled check and its pytest cases (tests/test_wave_run.py)
   * - 9
     - A MODE step into triple-push can stay in the push-push pattern while the start-up figure passes against its own residual level.
     - serious
     - Each HBT has its own tail and emitter cap. The step start-up is referenced to the wanted-harmonic level of the ramp-started run at the same VTUNE, and a triple-push run fails unless its ports are within 10 degrees of 120-degree spacing.
     - step_start_ns and tp_phase_err_deg of the vco bench
   * - 10
     - The rejection figure left out the harmonics that the cancellation does not remove (4f in push-push, 6f in triple-push).
     - serious
     - Rejection compares the wanted harmonic with every other harmonic up to twice its order.
     - rejection rows, the rejection cases in tests/test_wave_figures.py
   * - 11
     - The varactor gates cannot settle within 10 ns of a supply ramp through a 1 kohm VTUNE source and large DC blocks.
     - serious
     - VTUNE is driven from 50 ohm in the benches and each gate feed is about 670 ohm. A run fails unless every gate is within 20 mV of VTUNE when its window opens.
     - gate check of the vco bench post script
   * - 12
     - One tuning section cannot give the two capacitance swings of the tank budget.
     - moderate
     - Both bands were recomputed with one common tuning swing, and the clover inductance was lowered to 67.4 pH so that both bands stay in the W-band.
     - range_pp, range_tp, main_wband_low and main_wband_high rows
