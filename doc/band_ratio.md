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

### With six HBTs a core side

The figures above are from the cores with four Nx=1 devices a side. Six devices a side (doc/failures.md, Triple-push output at slow_cold) and seven push-push tuning cells raise the cores to 152 fF per port in triple-push and 149 fF in push-push at tt (core A 106 fF, the off halves 43 fF), with -75 mS of negative conductance. The bank through its blocks is 446 fF in triple-push at VTUNE 0 and 184 fF in push-push at VTUNE 0.5 V. With 9 fF of clover winding and port lead, R comes to 1.78 at tt, 1.77 at slow_cold and 1.80 at fast_hot (port bench, commit 4a0d189), and the vco bench gives an overlap of -10.0%, -10.2% and -9.9% (signoff run of the same commit). With the four-device cores the overlap was -11.0% at tt and -10.0% at fast_hot (CI of commit 3ba087e). The larger cores move it little, because the push-push tuning cell that keeps the push-push range at fast_hot adds its inverted capacitance in triple-push. The table below predates this change.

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

The table led us to keep 0.25 um and 32 fingers at first. With an overlap out of reach at tt for a core that fits the power limit, the first three recorded attempts on the overlap and main_typical rows were the band-section size, larger DC blocks and a lower push-push base level, each alone (design failure notes, section Bands do not overlap). The fourth attempt combines them and is described below.

## Combined attempt

The fourth attempt was one design change on the bank and on the bias block. Neither half is kept, because each fails a row that the present design meets (below), so the port today is the one described above. The bank part was:

- DC blocks of ten times their sections (1.5 pF on the band section, 4.0 pF on the tuning gate node) instead of about five times;
- a band section at L = 0.30 um, 32 fingers, in cells of 4 fingers instead of 8;
- a tuning-gate feed of 250 ohm instead of 500 ohm, so that the gates settle in time behind the larger block;
- a port lead load of 8 fF instead of 6 fF for the larger blocks.

At L = 0.30 um the 4-finger cell gives a port ratio within 0.01 of the 8-finger cell (1.982 against 1.992 at tt) with 1.5 mS less port loss in triple-push (band section Q 3.6 against 2.7). Buying that loss back with core current would add about 3 fF to both modes, which costs more ratio than the 8-finger cell gains, so the 4-finger cell is used.

### Port bench

The figures below are from the port bench (`signoff sim signoff/clover_vco.toml port --corner X`) on the bank before the change and on this bank, with the cores and bias block of commit a8bacba. Capacitance is in fF and conductance in mS, per port. The sections are measured alone at their gate, and their conductance is computed from the bench's Q. R counts 9 fF of clover winding and port lead, as the trade-off script does. The margin is the cores' negative conductance over the bank loss plus a clover of Q 12, in triple-push at VTUNE 0.

| Corner | R before | R, blocks and feed only | R after | Overlap from R, before / after (%) | Margin before / after |
|---|---|---|---|---|---|
| tt | 1.865 | 1.944 | 1.982 | -9.8 / -6.5 | 1.85 / 1.48 |
| slow_cold | 1.860 | 1.933 | 1.972 | -10.0 / -6.8 | 1.59 / 1.29 |
| fast_hot | 1.890 | | 2.018 | -9.1 / -5.6 | 2.11 / 1.66 |

The blocks and the faster feed alone give +2.3% of overlap at tt for 0.32 of margin, and the band section adds +1.0% for another 0.05.

Per part at tt (capacitance / conductance):

| Part | Triple-push, VTUNE 0, before | after | Push-push, VTUNE 0.5 V, before | after |
|---|---|---|---|---|
| Whole port (tri_core) | 553 / -37.3 | 615 / -29.8 | 293 / -51.8 | 306 / -48.9 |
| Cores | 125 / -61.2 | 125 / -61.2 | 117 / -61.9 | 117 / -61.9 |
| Bank through its blocks | 429 / 23.9 | 491 / 31.4 | 175 / 10.1 | 189 / 13.0 |
| Band section | 124 / 6.7 | 151 / 8.4 | 41 / 1.7 | 46 / 2.2 |
| Tuning section tp | 211 / 16.8 | 211 / 16.8 | 73 / 3.2 | 73 / 3.2 |
| Tuning section pp | 186 / 10.0 | 186 / 10.0 | 63 / 2.7 | 63 / 2.7 |

At slow_cold the bank through its blocks goes from 436 / 23.9 to 496 / 30.9 in triple-push and from 176 / 9.9 to 189 / 12.5 in push-push. At fast_hot it goes from 421 / 23.4 to 485 / 31.4 and from 175 / 10.3 to 189 / 13.4. The cores and the tuning sections alone do not change.

### Whole VCO at tt

Single supply-ramp runs of the vco bench at tt (16 ns, the bench's step limit and seed), with the cores, bias block and clover of commit a8bacba:

| Run | Triple-push, VTUNE 0 | Push-push, VTUNE 0.5 V | Overlap |
|---|---|---|---|
| Before | 92.26 GHz, -18.4 dBm, gates settled at 6.2 ns | 83.09 GHz, -12.4 dBm, gates settled at 5.5 ns | -11.0% |
| After, 500 ohm feed | 87.52 GHz, -22.2 dBm, gates settled at 11.2 ns | not settled (output moves 1.5% in the window), 81.7 GHz, gates settled at 10.6 ns | |
| After | 87.31 GHz, -23.4 dBm, gates settled at 6.9 ns | 82.02 GHz, -12.9 dBm, gates settled at 6.5 ns | -6.5% |

The settled window opens at 12 ns in every run. With the 500 ohm feed the gates came within 20 mV in time, but their tail (about 2.7 ns) still moved the push-push output by 1.5% across the window, so that run fails its figures. Both band edges move down, the triple-push bottom by 5.4%. The push-push bottom has 5% more capacitance in the port bench, which would put it near 75.2 GHz. A clover with 5% less branch inductance restores it, and in one pair of runs with such a clover the edges were 89.71 GHz (-24.2 dBm) and 84.32 GHz (-12.5 dBm), an overlap of -6.4%.

Triple-push output at VTUNE 0 falls to -23.4 dBm at tt, against the specification's -20 dBm, because the margin falls from 1.85 to 1.48 (port amplitude 0.21 V against 0.25 V). The triple-push power is unchanged at 47 mW. The larger blocks and the faster feed cost 0.32 of the 0.37 of margin lost at tt, so the triple-push output needs more core current whatever band section is used. With one instance per section the whole VCO runs at 4.9 s per simulated ns in triple-push and 5.6 s in push-push, against 10.0 and 10.8 s before (two runs at once on the same machine).

The bias half of the attempt set core A's bases in push-push to a replica Vbe plus a fixed margin, about 0.13 V below the former level at tt rather than 0.25 V, because core A's tail needs that much emitter level to stay in saturation, and ran core A at half its tail current in push-push (port bench at tt: -45.2 mS and 80.5 fF for core A, 2.3 to 4.5 times the push-push port loss). It came with one tail line and one base line for all three cores in triple-push. In single whole-VCO runs on the former bank, push-push at tt and fast_hot (VTUNE 0.5 V) never settled, because its amplitude grew, collapsed and restarted every 3.5 to 4.5 ns, and triple-push output at slow_cold VTUNE 0 was -25.5 dBm. No push-push band edge could be measured with it, so the combined overlap was not measured. The bank half alone gave -6.5% at tt.

### What the kit allows within 60 mW

With the tuning sections and band section above, the bank through its blocks has a ratio of 2.60 at tt. The cores add 134 fF in triple-push and 126 fF in push-push (with the 9 fF of clover and lead), so R = 2.30 at tt would need a bank 2.8 times larger. Its loss at slow_cold would be near 110 mS, which calls for about four times today's core current. We estimated the best R at a given slow_cold margin by scaling the bank and the tail current (linear gm, 2 fF of core capacitance per mS of negative conductance, clover Q 12) from the port bench figures at tt and slow_cold:

| Margin at slow_cold | Best R at tt | Overlap (%) |
|---|---|---|
| 2.0 | 1.80 | -11.7 |
| 1.5 | 1.92 | -8.2 |
| 1.29 (this bank) | 1.98 | -6.5 |

In every case the best point is at today's tail current (46.9 mW in the estimate), because the capacitance that a larger core adds costs more ratio than the extra bank gains. Within 60 mW the sg13_lv varactor and these cores therefore give R near 1.8 at the start-up margin of 2 that the core sizing asks for and near 2.0 at the margin this bank leaves. The push-push levers can still move the push-push side, and nothing in the bank closes the remaining ratio.

## What would close it

- A core with less capacitance per mS of negative conductance. The npn13G2 pair at 1.35 mA per Nx gives about 2 fF per mS through its coupling path, and that product barely moves with Nx, current or coupling ratio (port bench sweeps at tt).
- A varactor with a higher inverted-to-depleted ratio at a usable Q. The sg13_lv cell reaches 3.1 at L = 0.25 um and Q 4.1, and 3.7 at 0.35 um only at Q 2.9.
- A mode-dependent fixed capacitance, for example a switched bank that is only on in triple-push. That needs a switch in the tank, which this macro is meant to avoid.
