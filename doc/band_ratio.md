# Band ratio of the varactor bank

Each tank port sees a fixed capacitance (45 fF in triple-push, 30 fF in push-push) and, through a cap_cmim DC block, two sg13_lv_pmos inversion-mode varactors with a common gate. The gate is the RF node and carries VTUNE (0 to 0.5 V) through the bias path. The n-well is at VDD in both sections.

- The band section has its source and drain at VDD in triple-push (inverted, high C) and at 0 V in push-push (depleted, low C).
- The tuning section has its source and drain at VTREF, which tracks the pMOS |Vth| with a fixed offset so that the C-V transition sits inside the tuning range at every corner.

The two output bands overlap only if C_tp,max / C_pp,min reaches 2.30 at every corner. C_tp,max is taken at VTUNE = 0 in triple-push and C_pp,min at VTUNE = 0.5 V in push-push. Each band must also tune by at least 7 % of its centre with the same tuning section.

All figures below are from device simulation (schematic level, single devices and one port) made by `scripts/tables.py` at the three corners. Tables are in `tables/`.

## Method

- The varactor tables use a unit cell of 4 fingers. C and Q at the gate are given per finger at 29 GHz and 43 GHz, for V_G from -0.35 to 0.85 V, with and without a DC block of 10 times the cell maximum (`tables/varactor_pmos.csv`).
- Triple-push capacitances are taken at 29 GHz and push-push capacitances at 43 GHz.
- The large-signal capacitance is the describing-function value for a 0.3 V peak swing at the gate. The ratios and ranges used for sizing are large-signal. The small-signal values are listed next to them.
- The total size is set by C_tp,max of about 330 fF. The tuning share and the VTREF offset are then chosen to give the best worst-corner ratio while both bands keep 7 % at every corner and 8.5 % at tt.
- The tank inductance is chosen so that the combined output span of all corners is centred on the W-band.
- The chosen port is then simulated as one netlist per corner (cells repeated, kit cap_cmim). The small-signal ratio from the table model agrees with this port deck within 0.1 %.

Note that the kit RF model contains a fixed gate resistance per device (22 ohm). Q therefore falls quickly with the number of fingers per device, so the bank is built from repeated 4-finger cells instead of one large device. Larger cells give a slightly better C ratio, because the edge fringe is shared, but a lower Q. Only the 4-finger cell is tabulated. The interconnect resistance of the bank is not included.

## Ratio against Q

C_inv / C_dep improves with channel length because the depleted capacitance is mostly overlap and fringe (about 0.85 fF per finger at W = 0.5 um and 1.4 fF per finger at W = 1 um, almost independent of L). The inversion Q falls roughly with L squared. In the table below, Q is the lowest value of the band section in triple-push over VTUNE = 0 to 0.5 V at 29 GHz across the three corners. The ratio is the large-signal worst-corner value of the best sizing for that geometry.

| L (um) | W per finger (um) | Q, inversion, worst | C_tp,max / C_pp,min, worst corner | Worst range (%) |
|---|---|---|---|---|
| 0.13 | 1.0 | 16.8 | 1.34 | 8.3 |
| 0.18 | 1.0 | 5.9 | 1.85 | 7.4 |
| 0.20 | 1.0 | 4.5 | 2.02 | 7.7 |
| 0.20 | 0.5 | 4.2 | 2.06 | 7.2 |
| 0.22 | 0.5 | 3.5 | 2.24 | 7.0 |
| 0.25 | 0.5 | 2.8 | 2.48 | 7.0 |
| 0.35 | 0.5 | 2.0 | 2.91 | 8.5 |

The full set is in `tables/band_ratio_front.csv`.

**The ratio of 2.30 cannot be reached while the inversion Q stays at 4.5 or more.** The best ratio at Q of 4.5 or more is 2.02 (L = 0.20 um, W = 1 um). Interpolating between 0.22 um and 0.25 um, a ratio of 2.30 needs L of about 0.23 um, where Q drops to about 3.3. The target of 2.45 needs L = 0.25 um at Q of 2.8.

Three effects limit the ratio:

- The fixed capacitances (45 fF and 30 fF) have a ratio of only 1.5.
- The DC block at 10 times the bank maximum scales the inverted capacitance by about 0.91 and the depleted one by about 0.97, which costs about 6 %.
- A 0.3 V swing keeps the tuning section partly inverted at VTUNE = 0.5 V and partly depleted at VTUNE = 0. This costs a further 3 %. The small-signal ratio at the chosen point is 2.08.

## Chosen geometry

We keep the geometry that meets the Q limit. It is the recommended starting point until the Q limit or the fixed capacitances are revisited.

| Item | Value |
|---|---|
| Channel length | 0.20 um |
| Finger width | 1.0 um |
| Unit cell | 4 fingers, rfmode=1 |
| Band section | 60 fingers (15 cells) |
| Tuning section | 36 fingers (9 cells) |
| DC block | cap_cmim, 45.9 um x 45.9 um (3.17 pF at cap_typ) |
| VTREF | abs(Vth) + 0.375 V |
| Tank inductance | 80.6 pH per port |

|Vth| is the zero-body-bias threshold of the same cell at 50 mV drain-source voltage.

## Per-corner figures

Large-signal values, except where noted, from `scripts/tables.py` (`tables/band_ratio.csv`).

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| abs(Vth) (V) | 0.400 | 0.483 | 0.312 |
| VTREF (V) | 0.775 | 0.858 | 0.687 |
| C_tp,max (fF) | 324.0 | 324.2 | 323.7 |
| C_tp,min (fF) | 267.6 | 248.8 | 277.5 |
| C_pp,max (fF) | 208.2 | 209.9 | 206.8 |
| C_pp,min (fF) | 160.4 | 160.1 | 160.6 |
| C_tp,max / C_pp,min | 2.02 | 2.03 | 2.02 |
| Same, small-signal, port deck | 2.08 | 2.09 | 2.07 |
| Triple-push range (%) | 9.6 | 13.2 | 7.7 |
| Push-push range (%) | 13.0 | 13.5 | 12.6 |
| Triple-push output (GHz) | 93.4 to 102.8 | 93.4 to 106.6 | 93.5 to 100.9 |
| Push-push output (GHz) | 77.7 to 88.5 | 77.4 to 88.6 | 78.0 to 88.5 |
| Overlap over push-push top (%) | -5.5 | -5.4 | -5.7 |
| Port Q, triple-push, VTUNE = 0, 29 GHz | 8.1 | 8.5 | 8.0 |
| Band section Q, inversion, worst | 4.5 | 4.5 | 4.5 |

Both output bands stay inside 75 to 110 GHz at every corner, and both ranges meet 7 %. The bands do not overlap. There is a gap of about 5 GHz between the push-push top (88.5 GHz) and the triple-push bottom (93.4 GHz).

## Open points

- Closing the gap needs a ratio of 2.30 at every corner. This can be done with a Q limit near 3.3 (L = 0.23 um), with lower fixed capacitance in push-push, or with a smaller DC block ratio.
- The fast_hot triple-push range (7.7 %) is the binding constraint on the tuning share. A smaller tuning section would raise the ratio by a few hundredths.
- Q does not include layout resistance, so the cell size and the gate routing must be checked after extraction.
- The large-signal figures assume a quasi-static C(V) and a 0.3 V peak swing. They have not been confirmed in a transient simulation of the oscillator.

## Transistor table

`tables/npn13G2.csv` lists Vbe, gm, gm/IC and fT of npn13G2 for Nx = 1, 2 and 4 at Vce = 0.9 V. IC runs from 0.1 to 3 mA per Nx. fT is |h21| at 10 GHz times 10 GHz, and gm is the real part of y21 at 1 GHz. The fT peak is 341 GHz at tt, 323 GHz at slow_cold and 373 GHz at fast_hot. In every case it occurs at about 2.3 mA per Nx.

## In the whole circuit

The analysis above assumes 45 fF and 30 fF of fixed capacitance per port. In the whole circuit the cores add much more. An AC run of the tri_core alone at tt, with the ports driven in each mode's pattern and the varactors removed (a scratch deck, not one of the project's benches), gave 78 fF in triple-push at 30 GHz and 85 fF in push-push at 42 GHz. Most of it is the base coupling into the on-state HBT inputs, which the start-up margin needs. Because this part is about the same in both modes, it pulls the ratio towards 1. The same run with the varactors in place gave a small-signal C_tp,max / C_pp,min of 1.62.

We therefore give up the overlap and place the two bands inside the W-band instead. The clover inductance was lowered to 67.4 pH, and triple-push sits above push-push with a gap between them. The overlap and the combined range stay pending with the figures of the vco bench. Closing the gap needs a lower fixed capacitance per unit of negative conductance in the cores, or a varactor with a higher ratio at usable Q. Neither is in hand.
