# Crossed corners

Before the corners count as closed, each block's shortest bench was run once outside CI at five crossings of the specification's ranges. `make crossings` (scripts/crossings.py) ran the bias bench, the port bench and the two supply-ramp runs of the rejection bench (both modes at VTUNE 0.25 V, no mismatch) on commit 4a0d189, and wrote every printed figure to build/crossings/summary.md. All 15 runs completed. The figures are from the schematic.

| Crossing | MOS | HBT | Cap | Res | VDD (V) | Temp (C) |
|---|---|---|---|---|---|---|
| ss_hot_low | ss | wcs | wcs | wcs | 1.14 | 85 |
| ff_cold_high | ff | bcs | bcs | bcs | 1.26 | -40 |
| ff_hot_low | ff | bcs | bcs | bcs | 1.14 | 85 |
| passive_fast | tt | wcs | bcs | bcs | 1.20 | 27 |
| passive_slow | tt | bcs | wcs | wcs | 1.20 | 27 |

## Whole VCO

| Figure | ss_hot_low | ff_cold_high | ff_hot_low | passive_fast | passive_slow |
|---|---|---|---|---|---|
| Triple-push output (GHz) | 94.98 | 98.62 | 98.69 | 96.88 | 96.49 |
| Triple-push output power (dBm) | **-21.72** | -5.03 | -10.48 | -19.59 | -7.29 |
| Triple-push rejection (dBc) | 39.1 | 26.2 | 31.0 | 41.0 | 28.8 |
| Triple-push ports off 120 (degrees) | 0.45 | 0.07 | 0.03 | 0.05 | 0.03 |
| Triple-push port amplitude (V) | 0.215 | 0.283 | 0.257 | 0.238 | 0.259 |
| Triple-push start-up (ns) | 5.60 | 4.93 | 3.11 | 3.07 | 5.43 |
| Triple-push supply power (mW) | 41.9 | 48.1 | 43.2 | 44.6 | 45.7 |
| Push-push output (GHz) | 79.68 | 84.29 | 83.87 | 81.52 | 82.35 |
| Push-push output power (dBm) | -15.28 | -10.39 | -12.95 | -16.13 | -9.69 |
| Push-push rejection (dBc) | 30.2 | 30.9 | 27.1 | 28.2 | 28.4 |
| Push-push start-up (ns) | 2.38 | 1.99 | 2.09 | 2.02 | 2.21 |
| Off emitters in push-push, lowest (V) | 0.356 | 0.350 | 0.362 | 0.339 | 0.491 |

Triple-push output misses the specification's -20 dBm at ss_hot_low and meets it by 0.4 dB at passive_fast, both with slow HBTs. The port bench gives the whole tri_core -36.5 and -43.9 mS per port at VTUNE 0.25 V there, against -75.8 mS at ff_cold_high, so the port amplitude is only 0.215 and 0.238 V. At ss_hot_low the slow HBTs run hot, where their emitter resistance is highest, so the current pulses are flattest (doc/failures.md, Triple-push output at slow_cold). The miss stays listed in signoff/pending (corners_crossings). Every other figure meets its row at every crossing. Against the four-device cores (commit 3ba087e) triple-push output rose by 5.4 dB at ss_hot_low and 4.9 dB at passive_fast.

## Bias block

| Figure | ss_hot_low | ff_cold_high | ff_hot_low | passive_fast | passive_slow |
|---|---|---|---|---|---|
| Core A tail, triple-push (mA) | 5.10 | 5.25 | 5.19 | 5.13 | 5.25 |
| Core A tail Vds margin, triple-push (V) | -0.076 | 0.108 | 0.012 | 0.009 | 0.052 |
| Core A tail Vds margin, push-push (V) | -0.058 | 0.109 | 0.017 | 0.020 | 0.056 |
| Block supply current, triple-push / push-push (mA) | 0.63 / 0.64 | 0.66 / 0.72 | 0.65 / 0.70 | 0.64 / 0.66 | 0.63 / 0.66 |
| Open MODE pin after 12 ns (V) | 0.116 | 0.000 | 0.040 | 0.015 | 0.015 |

The tails run in triode only at ss_hot_low, and they still carry 5.10 mA there, because the replica sits at the core A emitter level. The open MODE pin reads low at every crossing. The settling times of the bias lines are in the summary. They are not judged line by line, because the start-up rows of the whole circuit judge the block, and start-up stays within 5.6 ns.
