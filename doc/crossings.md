# Crossed corners

Before the corners count as closed, each block's shortest bench was run once outside CI at five crossings of the specification's ranges. `make crossings` (scripts/crossings.py) ran the bias bench, the port bench and the two supply-ramp runs of the rejection bench (both modes at VTUNE 0.25 V, no mismatch) on commit 3ba087e, and wrote every printed figure to build/crossings/summary.md. All 15 runs completed. The figures are from the schematic.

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
| Triple-push output (GHz) | 96.11 | 96.75 | 97.45 | 97.43 | 95.51 |
| Triple-push output power (dBm) | **-27.10** | -8.36 | -13.80 | **-24.50** | -10.42 |
| Triple-push rejection (dBc) | 26.5 | 30.4 | 25.9 | 20.8 | 32.2 |
| Triple-push ports off 120 (degrees) | 1.41 | 1.81 | 2.55 | 1.79 | 1.74 |
| Triple-push start-up (ns) | 5.58 | 5.13 | 4.28 | 4.53 | 5.48 |
| Triple-push supply power (mW) | 39.5 | 53.8 | 47.4 | 45.8 | 50.3 |
| Push-push output (GHz) | 80.47 | 81.64 | 82.45 | 81.42 | 80.46 |
| Push-push output power (dBm) | -15.87 | -12.68 | -13.96 | -17.29 | -10.65 |
| Push-push rejection (dBc) | 28.6 | 21.9 | 23.2 | 24.4 | 24.8 |
| Push-push start-up (ns) | 2.51 | 2.05 | 2.26 | 2.15 | 2.36 |
| Off emitters in push-push, lowest (V) | 0.339 | 0.413 | 0.375 | 0.345 | 0.421 |

Triple-push output misses the specification's -20 dBm at ss_hot_low and passive_fast, both with slow HBTs. The port bench gives the whole tri_core -23.4 and -30.5 mS per port at VTUNE 0.25 V there, against -59.6 mS at ff_cold_high, so the cores barely overcome the port loss and the port amplitude is only 0.19 and 0.24 V. The cause is the one at slow_cold, where the tails run in triode. These two failures stay listed in signoff/pending (corners_crossings), with the tail headroom that they wait for. Every other figure meets its row at every crossing.

## Bias block

| Figure | ss_hot_low | ff_cold_high | ff_hot_low | passive_fast | passive_slow |
|---|---|---|---|---|---|
| Core A tail, triple-push (mA) | 4.50 | 5.44 | 5.19 | 4.95 | 5.30 |
| Core A tail Vds margin, triple-push (V) | -0.115 | 0.046 | -0.051 | -0.047 | -0.013 |
| Core A tail Vds margin, push-push (V) | -0.082 | 0.080 | -0.018 | -0.016 | 0.023 |
| Block supply current, triple-push / push-push (mA) | 0.89 / 0.66 | 0.99 / 0.77 | 0.98 / 0.75 | 0.94 / 0.69 | 0.94 / 0.70 |
| Open MODE pin after 12 ns (V) | 0.116 | 0.000 | 0.040 | 0.015 | 0.015 |

The tails run in triode at every crossing but ff_cold_high. The open MODE pin reads low at every crossing. The settling times of the bias lines are in the summary. They are no longer judged line by line, because the start-up rows of the whole circuit judge the block, and start-up stays within 5.6 ns.
