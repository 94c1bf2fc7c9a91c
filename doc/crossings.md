# Crossed corners

Before the corners count as closed, each block's shortest bench was run once outside CI at five crossings of the specification's ranges. `make crossings` (scripts/crossings.py) ran the bias bench, the port bench and the two supply-ramp runs of the rejection bench (both modes at VTUNE 0.25 V, no mismatch) on the working tree of commit 1a259f0 with the clover branches at 35.9 pH, and wrote every printed figure to build/crossings/summary.md. All 15 runs completed in 17 minutes with two jobs at once. The port and rejection benches simulate the extracted tri_core (build/extracted/tri_core.merged.spice), the bias bench the bias block's schematic.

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
| Triple-push output (GHz) | 100.06 | 103.68 | 103.63 | 101.83 | 101.74 |
| Triple-push output power (dBm) | **-24.77** | -6.07 | -11.79 | **-21.78** | -9.59 |
| Triple-push rejection (dBc) | 31.1 | 28.3 | 33.2 | 41.9 | 32.3 |
| Triple-push ports off 120 (degrees) | 0.59 | 0.05 | 0.01 | 0.07 | 0.03 |
| Triple-push port amplitude (V) | 0.211 | 0.286 | 0.259 | 0.235 | 0.261 |
| Triple-push start-up (ns) | 5.89 | 4.95 | 3.21 | 5.34 | 5.60 |
| Triple-push supply power (mW) | 42.4 | 48.9 | 43.9 | 45.2 | 46.3 |
| Push-push output (GHz) | 79.36 | 83.20 | 82.86 | 81.00 | 81.64 |
| Push-push output power (dBm) | -16.77 | -11.62 | -14.25 | -17.50 | -10.77 |
| Push-push rejection (dBc) | 31.6 | 33.0 | 28.3 | 29.2 | 30.4 |
| Push-push start-up (ns) | 2.62 | 1.97 | 2.18 | 2.16 | 2.36 |
| Off emitters in push-push, lowest (V) | 0.351 | 0.356 | 0.368 | 0.344 | 0.410 |

Triple-push output misses the specification's -20 dBm at ss_hot_low and at passive_fast, both with slow HBTs. The port bench gives the whole tri_core -38.4 and -45.4 mS per port at VTUNE 0.25 V there, against -77.0 mS at ff_cold_high, so the port amplitude is only 0.211 and 0.235 V. At ss_hot_low the slow HBTs run hot, where their emitter resistance is highest, so the current pulses are flattest (doc/failures.md, Triple-push output at slow_cold). Against the schematic tri_core of commit 4a0d189 the drawn one, with its larger bank and shorter clover branches, gives 3.1 dB less at ss_hot_low (-21.72 dBm then) and 2.2 dB less at passive_fast (-19.59 dBm then), and the triple-push rejection at ss_hot_low is set by the second harmonic (31.1 dBc). The misses stay listed in signoff/pending (corners_crossings). Every other figure meets its row at every crossing.

## Bias block

| Figure | ss_hot_low | ff_cold_high | ff_hot_low | passive_fast | passive_slow |
|---|---|---|---|---|---|
| Core A tail, triple-push (mA) | 5.10 | 5.25 | 5.19 | 5.13 | 5.25 |
| Core A tail Vds margin, triple-push (V) | -0.076 | 0.108 | 0.012 | 0.009 | 0.052 |
| Core A tail Vds margin, push-push (V) | -0.058 | 0.109 | 0.017 | 0.020 | 0.056 |
| Block supply current, triple-push / push-push (mA) | 0.63 / 0.64 | 0.66 / 0.72 | 0.65 / 0.70 | 0.64 / 0.66 | 0.63 / 0.66 |
| Open MODE pin after 12 ns (V) | 0.116 | 0.000 | 0.040 | 0.015 | 0.015 |

The tails run in triode only at ss_hot_low, and they still carry 5.10 mA there, because the replica sits at the core A emitter level. The open MODE pin reads low at every crossing. The settling times of the bias lines are in the summary. They are not judged line by line, because the start-up rows of the whole circuit judge the block, and start-up stays within 5.9 ns.
