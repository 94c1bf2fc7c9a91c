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
| Whole tri_core | 546 | 286 |
| Cores | 117, -58 mS | 110, -59 mS (core A 82, cores B and C off 28) |
| Varactor bank through its blocks | 428, 23.9 mS | 175, 10.1 mS |
| Band section alone | 124 (Q 3.7) | 41 (Q 6.1) |

The cores put about 115 fF on every port in both modes. In triple-push that is two on-state halves. In push-push core A alone adds 82 fF at 40 GHz, because the apparent capacitance of an on-state pair rises with frequency, and the off halves of core C add another 28 fF. A fixed capacitance that is the same in both modes pulls the ratio towards 1, and here it is a quarter of the triple-push total.

## Length and size of the band section

The model keeps the cores, the tuning sections, the wiring and the clover Q of 12 as the port bench measured them, replaces the band section by one of another length and size with a block of ten times its inverted capacitance, and places the clover so that the tt push-push bottom sits at 77 GHz. The margin is the cores' negative conductance over the port loss in triple-push at VTUNE 0, where the loss is largest. The tail current is what the cores would need for a margin of 2 at slow_cold, scaled linearly from 5.4 mA, and the power is that of triple-push at tt with the buffer and the bias block.

| Band L (um) | Fingers | C ratio, tt | Overlap tt / slow_cold / fast_hot (%) | Tank Q, tp, tt | Margin tt / slow_cold | Tail for 2x (mA) | Triple-push power (mW) | Leeson tp / pp (dBc/Hz) |
|---|---|---|---|---|---|---|---|---|
| 0.25 | 32 | 1.88 | -9.3 / -9.5 / -8.7 | 3.3 | 1.76 / 1.54 | 7.0 | 59 | -103 / -104 |
| 0.25 | 64 | 1.98 | -6.5 / -6.7 / -5.8 | 3.1 | 1.49 / 1.31 | 8.3 | 68 | -104 / -105 |
| 0.25 | 128 | 2.12 | -2.9 / -3.2 / -2.2 | 2.7 | 1.14 / 1.01 | 10.7 | 85 | -106 / -106 |
| 0.30 | 32 | 1.94 | -7.6 / -7.7 / -6.9 | 3.0 | 1.59 / 1.40 | 7.7 | 64 | -103 / -104 |
| 0.30 | 64 | 2.09 | -3.7 / -3.9 / -2.9 | 2.7 | 1.26 / 1.12 | 9.7 | 78 | -104 / -105 |
| 0.30 | 128 | 2.29 | +1.0 / +0.7 / +1.8 | 2.2 | 0.90 / 0.80 | 13.5 | 105 | -106 / -106 |
| 0.35 | 64 | 2.17 | -1.9 / -2.0 / -1.1 | 2.3 | 1.08 / 0.96 | 11.2 | 89 | -104 / -105 |
| 0.35 | 128 | 2.41 | +3.4 / +3.3 / +4.2 | 1.9 | 0.73 / 0.65 | 16.6 | 128 | -105 / -106 |
| 0.45 | 64 | 2.22 | -0.8 / -0.5 / -0.1 | 1.9 | 0.87 / 0.76 | 14.1 | 110 | -103 / -105 |
| 0.45 | 128 | 2.49 | +5.0 / +5.4 / +5.6 | 1.4 | 0.55 / 0.48 | 22.4 | 169 | -104 / -106 |

The full set, including 0.35 um and 0.45 um at 32 fingers, is in tables/tradeoff.csv. The Leeson figure is an estimate with an assumed core noise factor of 4 and a port amplitude of 0.3 V. It is given at the output harmonic and 10 MHz offset, and the model bench will replace it with one from .noise.

## What the table shows

- The ratio of 2.30 is first reached near L = 0.30 um with 128 band fingers. The tank Q is then 2.2, and the cores would need about 13.5 mA per HBT and 105 mW in triple-push, against the specification's 60 mW.
- Within 60 mW the best point is the present one (0.25 um, 32 fingers), with an overlap of -9.3% at tt. The next step (0.30 um, 32 fingers) gains 1.8% of overlap for 5 mW, but leaves no margin for the bias block and the buffer.
- The linear current scaling is optimistic, because a larger core adds its own capacitance in both modes, about 2 fF per mS of negative conductance. The cost of every row above 60 mW is therefore higher still.
- The phase-noise estimate stays near -103 to -106 dBc/Hz over the whole table. It does not decide the choice.

We therefore keep the band section at 0.25 um and 32 fingers. The overlap is out of reach at tt with a core that fits the power limit, and this is the first of three recorded attempts on the overlap and main_typical rows, which stay in signoff/pending with their figures. Both bands still meet their range, output and start-up rows at tt.

## What would close it

- A core with less capacitance per mS of negative conductance. The npn13G2 pair at 1.35 mA per Nx gives about 2 fF per mS through its coupling path, and that product barely moves with Nx, current or coupling ratio (port bench sweeps at tt).
- A varactor with a higher inverted-to-depleted ratio at a usable Q. The sg13_lv cell reaches 3.1 at L = 0.25 um and Q 4.1, and 3.7 at 0.35 um only at Q 2.9.
- A mode-dependent fixed capacitance, for example a switched bank that is only on in triple-push. That needs a switch in the tank, which this macro is meant to avoid.
