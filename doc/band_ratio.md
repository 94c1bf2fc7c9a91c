# Band ratio trade-off

The two output bands overlap only if the capacitance at a port in triple-push at VTUNE = 0 is at least 2.30 times the capacitance in push-push at VTUNE = 0.5 V. The clover presents the same inductance to both port patterns, so nothing else can move the push-push fundamental up to 1.5 times the triple-push one. This note weighs that ratio against the loss that the cores must overcome, and records why the present design does not reach it.

All figures are from the schematic. The port figures come from the port bench (`make port`, benches/port.sp run by `signoff sim` at each corner). The table below is written by `make tradeoff` (scripts/tradeoff.py) into tables/tradeoff.csv, from the port bench logs of the same run and an AC run of one band-section cell per length.

## The port today

Each port carries one core half from each neighbouring core and a varactor bank of three sections behind cap_cmim DC blocks:

- a band section of 32 fingers (four cells of 8 x 1 um by 0.25 um), inverted in triple-push and depleted in push-push, with its own block and its gate at VSS;
- a triple-push tuning section of 64 fingers on VT_TP, parked depleted in push-push;
- a push-push tuning section of 48 fingers on VT_PP, parked inverted in triple-push.

Port bench, tt, per port (capacitance in fF, conductance in mS, tuning sections measured alone at their gate):

| Part | Triple-push, VTUNE 0 (32 GHz) | Push-push, VTUNE 0.5 V (40 GHz) |
|---|---|---|
| Whole tri_core | 554 | 292 |
| Cores | 125, -61 mS | 117, -62 mS (core A 87, cores B and C off 30) |
| Varactor bank through its blocks | 429, 23.9 mS | 175, 10.1 mS |
| Band section alone | 124 (Q 3.7) | 41 (Q 6.1) |

The cores put about 120 fF on every port in both modes. In triple-push that is two on-state halves. In push-push core A alone adds 87 fF at 40 GHz, because the apparent capacitance of an on-state pair rises with frequency, and the off halves of core C add another 30 fF. A fixed capacitance that is the same in both modes pulls the ratio towards 1, and here it is a quarter of the triple-push total.

## Length and size of the band section

The model keeps the cores, the tuning sections, the wiring and the clover Q of 12 as the port bench measured them, replaces the band section by one of another length and size with a block of ten times its inverted capacitance, and places the clover so that the tt push-push bottom sits at 77 GHz. The margin is the cores' negative conductance over the port loss in triple-push at VTUNE 0, where the loss is largest. The tail current is what the cores would need for a margin of 2 at slow_cold, scaled linearly from 5.4 mA, and the power is that of triple-push at tt with the buffer and the bias block.

| Band L (um) | Fingers | C ratio, tt | Overlap tt / slow_cold / fast_hot (%) | Tank Q, tp, tt | Margin tt / slow_cold | Tail for 2x (mA) | Triple-push power (mW) | Leeson tp / pp (dBc/Hz) |
|---|---|---|---|---|---|---|---|---|
| 0.25 | 32 | 1.87 | -9.8 / -10.0 / -9.1 | 3.3 | 1.85 / 1.59 | 6.8 | 57 | -104 / -105 |
| 0.25 | 64 | 1.97 | -6.9 / -7.2 / -6.1 | 3.1 | 1.56 / 1.35 | 8.0 | 65 | -104 / -105 |
| 0.25 | 128 | 2.11 | -3.3 / -3.6 / -2.5 | 2.8 | 1.20 / 1.05 | 10.3 | 82 | -106 / -106 |
| 0.30 | 32 | 1.93 | -8.1 / -8.3 / -7.2 | 3.1 | 1.67 / 1.45 | 7.5 | 62 | -103 / -104 |
| 0.30 | 64 | 2.07 | -4.2 / -4.4 / -3.3 | 2.7 | 1.33 / 1.16 | 9.3 | 75 | -104 / -105 |
| 0.30 | 128 | 2.28 | +0.6 / +0.3 / +1.5 | 2.3 | 0.95 / 0.83 | 13.0 | 102 | -106 / -106 |
| 0.35 | 64 | 2.15 | -2.4 / -2.5 / -1.4 | 2.4 | 1.14 / 1.00 | 10.8 | 86 | -104 / -105 |
| 0.35 | 128 | 2.39 | +3.0 / +2.9 / +3.9 | 1.9 | 0.77 / 0.67 | 16.0 | 123 | -105 / -106 |
| 0.45 | 64 | 2.19 | -1.3 / -1.1 / -0.4 | 1.9 | 0.91 / 0.79 | 13.6 | 106 | -103 / -105 |
| 0.45 | 128 | 2.47 | +4.6 / +4.9 / +5.3 | 1.4 | 0.57 / 0.50 | 21.6 | 164 | -104 / -106 |

The full set, including 0.35 um and 0.45 um at 32 fingers, is in tables/tradeoff.csv. The Leeson figure is an estimate with an assumed core noise factor of 4 and a port amplitude of 0.3 V. It is given at the output harmonic and 10 MHz offset, and the model bench will replace it with one from .noise.

## What the table shows

- The ratio of 2.30 lies between L = 0.30 um and 0.35 um with 128 band fingers (2.28 and 2.39 at tt). The tank Q is then 2.3 to 1.9, and the cores would need 13.0 to 16.0 mA per HBT and 102 to 123 mW in triple-push, against the specification's 60 mW.
- Within 60 mW the best point is the present one (0.25 um, 32 fingers), with an overlap of -9.8% at tt (the signoff run's transient bands give -10.7%). The next step (0.30 um, 32 fingers) gains 1.7% of overlap for 5 mW and lands at 62 mW.
- The linear current scaling is optimistic, because a larger core adds its own capacitance in both modes, about 2 fF per mS of negative conductance. The cost of every row above 60 mW is therefore higher still.
- The phase-noise estimate stays near -103 to -106 dBc/Hz over the whole table. It does not decide the choice.

We therefore keep the band section at 0.25 um and 32 fingers. The overlap is out of reach at tt with a core that fits the power limit. This is the first of three recorded attempts on the overlap and main_typical rows, and the design failure notes (section Bands do not overlap) give the other two, larger DC blocks and a lower push-push base level. Both rows stay in signoff/pending with their figures. Both bands still meet their range, output and start-up rows at tt.

## What would close it

- A core with less capacitance per mS of negative conductance. The npn13G2 pair at 1.35 mA per Nx gives about 2 fF per mS through its coupling path, and that product barely moves with Nx, current or coupling ratio (port bench sweeps at tt).
- A varactor with a higher inverted-to-depleted ratio at a usable Q. The sg13_lv cell reaches 3.1 at L = 0.25 um and Q 4.1, and 3.7 at 0.35 um only at Q 2.9.
- A mode-dependent fixed capacitance, for example a switched bank that is only on in triple-push. That needs a switch in the tank, which this macro is meant to avoid.
