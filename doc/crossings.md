# Crossed corners

Before the corners count as closed, each block's shortest bench was run once outside CI at five crossings of the specification's ranges. `make crossings` (scripts/crossings.py) ran the bias bench, the port bench and the two supply-ramp runs of the rejection bench (both modes at VTUNE 0.25 V, no mismatch) on the working tree of commit f0b8696 with the common-gate IREF input committed next, and wrote every printed figure to build/crossings/summary.md. Every bench carries 1 pF from IREF to VSS. The port and rejection benches simulate the extracted tri_core (build/extracted/tri_core.merged.spice), the bias bench the bias block's schematic. The whole vco bench was also run at the two fast crossings, with 1 pF, 200 fF and no capacitance on IREF (`python3 scripts/crossings.py --bench vco rejection --crossing ff_cold_high ff_hot_low --iref-cap 200f`, and likewise with 1p and 0).

| Crossing | MOS | HBT | Cap | Res | VDD (V) | Temp (C) |
|---|---|---|---|---|---|---|
| ss_hot_low | ss | wcs | wcs | wcs | 1.14 | 85 |
| ff_cold_high | ff | bcs | bcs | bcs | 1.26 | -40 |
| ff_hot_low | ff | bcs | bcs | bcs | 1.14 | 85 |
| passive_fast | tt | wcs | bcs | bcs | 1.20 | 27 |
| passive_slow | tt | bcs | wcs | wcs | 1.20 | 27 |

## Whole VCO, supply ramp

| Figure | ss_hot_low | ff_cold_high | ff_hot_low | passive_fast | passive_slow |
|---|---|---|---|---|---|
| Triple-push output (GHz) | 99.84 | 103.78 | 103.69 | 101.81 | 101.73 |
| Triple-push output power (dBm) | **-24.98** | -6.15 | -11.88 | **-21.91** | -9.70 |
| Triple-push rejection (dBc) | 31.1 | 28.3 | 33.3 | 41.8 | 32.4 |
| Triple-push ports off 120 (degrees) | 0.58 | 0.06 | 0.03 | 0.07 | 0.03 |
| Triple-push port amplitude (V) | 0.208 | 0.285 | 0.257 | 0.233 | 0.259 |
| Triple-push start-up (ns) | 4.95 | 5.58 | 2.82 | 6.12 | 6.03 |
| Triple-push supply power (mW) | 42.3 | 48.8 | 43.8 | 45.1 | 46.2 |
| Push-push output (GHz) | 79.35 | 83.28 | 82.91 | **not settled** | 81.74 |
| Push-push output power (dBm) | -16.84 | -11.65 | -14.28 | **not settled** | -10.79 |
| Push-push rejection (dBc) | 31.7 | 33.5 | 28.5 | **not settled** | 30.5 |
| Push-push start-up (ns) | 2.77 | 1.86 | 2.01 | **not settled** | 2.30 |
| Off emitters in push-push, lowest (V) | 0.350 | 0.356 | 0.369 | 0.343 | 0.403 |

Triple-push output misses the specification's -20 dBm at ss_hot_low and at passive_fast, both with slow HBTs, whose emitter resistance flattens the current pulses (doc/failures.md, Triple-push output at slow_cold). The push-push run at passive_fast moves 1.08% across its window against the 1% that the measurement allows, so it gives no figures. With 200 fF on IREF the same run settles and gives 29.4 dBc, and the triple-push output at passive_fast and ss_hot_low is -21.88 and -24.91 dBm. These misses stay listed in signoff/pending (corners_crossings). Every other figure meets its row at every crossing.

At ss_hot_low the former bias block, with IREF sunk at the tail loop's comparison node, gave -24.77 dBm with no capacitance on IREF (vco deck, triple-push ramp at VTUNE 0.25 V, extracted tri_core, scratch run). The IREF pin now sits near VSS, so the bench source's 1 Mohm no longer adds 0.57 uA to the reference. With the source at 99.43 uA, which puts the same 100.0 uA into the macro, the former block gives -24.89 dBm, and the present one gives -24.88 dBm with no capacitance and -24.98 dBm with 1 pF (same scratch runs).

## Whole VCO at the fast crossings

| Figure | ff_cold_high, 1 pF / 200 fF / none | ff_hot_low, 1 pF / 200 fF / none |
|---|---|---|
| Start-up after the supply ramp (ns) | 5.57 / 5.25 / 5.38 | 2.81 / 5.84 / 5.76 |
| Start-up after a MODE step (ns) | 5.91 / 5.93 / 5.84 | 2.64 / 6.63 / 6.41 |
| Triple-push output, lowest in band (dBm) | -7.32 / -7.32 / -7.31 | -13.05 / -13.04 / -13.04 |
| Push-push output, lowest in band (dBm) | -12.51 / -12.50 / -12.50 | -15.54 / -15.54 / -15.54 |
| Tuning range, triple-push / push-push (%) | 8.1 / 8.8 in each case | 8.2 / 8.3 in each case |
| Peak collector-emitter voltage (V) | **1.671 / 1.672 / 1.669** | 1.425 / 1.431 / 1.430 |
| Peak base-collector voltage (V) | 0.79 in each case | 0.69 / 0.66 / 0.66 |

Both MODE steps and every ramp start within 6.7 ns at both crossings with any of the three pin capacitances. At ff_cold_high every push-push run reaches a collector-emitter peak of 1.67 V, above the 1.6 V that the specification states at the fast, hot, high-supply corner. The former bias block gave 1.677 V in the same push-push ramp (scratch run), so the peak comes from the push-push swing at -40 C, not from the bias input. It is listed in signoff/pending (corners_crossings).

## Bias block

| Figure | ss_hot_low | ff_cold_high | ff_hot_low | passive_fast | passive_slow |
|---|---|---|---|---|---|
| Core A tail, triple-push (mA) | 5.07 | 5.21 | 5.16 | 5.10 | 5.21 |
| Core A tail Vds margin, triple-push (V) | -0.075 | 0.109 | 0.013 | 0.010 | 0.054 |
| Core A tail Vds margin, push-push (V) | -0.056 | 0.111 | 0.019 | 0.021 | 0.057 |
| Block supply current, triple-push / push-push (mA) | 0.74 / 0.75 | 0.82 / 0.88 | 0.79 / 0.84 | 0.78 / 0.80 | 0.75 / 0.79 |
| IREF pin (V) | 0.016 | 0.053 | 0.053 | 0.046 | 0.031 |
| Open MODE pin after 12 ns (V) | 0.116 | 0.000 | 0.040 | 0.015 | 0.015 |

The tails run in triode only at ss_hot_low, and they still carry 5.07 mA there, because the replica sits at the core A emitter level. The open MODE pin reads low at every crossing. The settling times of the bias lines are in the summary. They are not judged line by line, because the start-up rows of the whole circuit judge the block.
