# Clover VCO

A switchless dual-band W-band VCO macro on IHP SG13G2. Three cross-coupled npn13G2 cores drive a three-branch clover inductor. With all three cores on (MODE = 1) the ports run 120 degrees apart and the common node CN carries the third harmonic (triple-push). With core A alone (MODE = 0) ports P1 and P2 run in antiphase and CN carries the second harmonic (push-push). The mode acts only through bias, and no switch sits in the tank. Every port carries sg13_lv pMOS varactors behind a cap_cmim DC block. A band section moves with the mode and a tuning section follows the shared VTUNE pin. CN drives a common-emitter buffer into 50 ohms through a bias-T.

```
            VDD                                      VDD
             | feed choke                             | bias-T choke
   P1 ---Lb--+--Lb--- P2           CN --||-- buffer --+--||-- OUT (50 ohm)
     \       CN      /
   core C  |Lb|   core A           P1, P2, P3: DC block, band and tuning varactors
       \    P3    /                cores: A across P1-P2, B across P2-P3, C across P3-P1
         core B                    bias: IREF, MODE -> tails, base bias, VBAND, VTREF, buffer bias
```

## Results

Figures are from the schematic (transistor level, kit models, lumped clover and bias-T) at tt, 1.20 V, 27 C, from the vco bench run by `make vco` (`signoff sim signoff/clover_vco.toml vco --corner tt`). The figures of every corner are in the report of `signoff run` (build/signoff/clover_vco/report.json).

| Figure | tt, schematic | Run |
|---|---|---|
| Triple-push output, VTUNE 0.25 V | 102.1 GHz | `signoff run`, vco bench, ramp_m1_v0.25, read from the unsettled window |
| Push-push output, VTUNE 0.25 V | 82.8 GHz | `signoff run`, vco bench, ramp_m0_v0.25, read from the unsettled window |
| Every row of the specification | not measured | `signoff run`: the oscillation starts about 8 ns after the supply ramp, so no run is settled in its window |

Both modes oscillate at tt in the wanted pattern, but they start late and the settled check fails, so the benches print no row figure yet. signoff/pending lists every row with its reason.

The two bands do not overlap (about 102 GHz against 83 GHz at band centre). The varactor tables show that the capacitance ratio the overlap needs (2.30) is out of reach at the required varactor Q, and the cores add more fixed capacitance than planned (doc/band_ratio.md). The rows that are not met stand in signoff/pending with their reasons.

## Pins

| Pin | Kind | Range |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| VTUNE | analog input | 0 to 0.5 V |
| MODE | static CMOS input | 1 triple-push, 0 push-push (also when open) |
| IREF | bias current | 100 uA sunk by the source |
| OUT | RF output | bias-T RF port into 50 ohms |

## Files

| Path | Contents |
|---|---|
| cells/ | core, varactor, bias, buffer, tri_core and the top cell clover_vco |
| passives/ | lumped clover inductor and bias-T models |
| benches/ | vco and rejection decks with their post scripts |
| clovermeas/ | measurement code (harmonics, frequency, envelope, start-up, settled check, band figures) |
| scripts/tables.py | npn13G2 and varactor device tables, band-ratio sizing (`make tables`) |
| tables/ | generated device tables |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | band-ratio note, design review table, design failures |

## Use

Set-up and the main job (the whole VCO at tt):

```
make setup vco
```

Set-up and the tests, as CI runs them:

```
bash .ci/run
```

The project needs ngspice 45, the IHP SG13G2 kit under $PDK_ROOT, Python 3 with numpy, scipy, pytest and matplotlib, and the `signoff` tool. `signoff run signoff/clover_vco.toml` runs every bench at the tt, slow_cold and fast_hot corners and the mismatch samples, and holds each figure to the specification. Only a last line of SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending), which CI prints.
