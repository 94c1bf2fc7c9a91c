# Clover VCO

A switchless dual-band W-band VCO macro on IHP SG13G2. Three cross-coupled npn13G2 cores drive a three-branch clover inductor. With all three cores on (MODE = 1) the ports run 120 degrees apart and the common node CN carries the third harmonic (triple-push). With core A alone (MODE = 0) ports P1 and P2 run in antiphase and CN carries the second harmonic (push-push). The mode acts only through bias, and no switch sits in the tank. Every port carries a bank of sg13_lv pMOS varactors behind cap_cmim DC blocks: a band section that moves with the mode, and one tuning section for each mode, parked at a flat end of its curve in the other mode. CN drives a common-emitter buffer into 50 ohms through a bias-T, and a series trap from CN to VSS takes out the second harmonic that port mismatch leaves in triple-push.

```
            VDD                                      VDD
             | feed choke                             | bias-T choke
   P1 ---Lb--+--Lb--- P2           CN --||-- buffer --+--||-- OUT (50 ohm)
     \       CN      /             |
   core C  |Lb|   core A          trap (64 GHz)
       \    P3    /                |
         core B                   VSS

P1, P2, P3: band, tuning tp and tuning pp sections
cores: A across P1-P2, B across P2-P3, C across P3-P1
bias: IREF, MODE -> tails, bases, HOLD, VBAND, VT_TP, VT_PP, buffer
```

## Results

Every figure is from the schematic (transistor level, kit models, estimated wire loads, lumped clover, trap and bias-T, 1 nH supply lead) and from the `signoff run signoff/clover_vco.toml` that CI made on a clean clone of commit 3ba087e: the vco bench at each corner, the rejection bench over ten mismatch samples at tt and the loops bench at each corner. The report of a run is build/signoff/clover_vco/report.json.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Triple-push output band | | 92.3 to 101.7 GHz | 91.5 to 103.4 GHz | 93.0 to 101.0 GHz | |
| Push-push output band | | 77.1 to 83.1 GHz | from 76.3 GHz, top not settled | 78.5 to 84.6 GHz | |
| Tuning range, triple-push | at least 7% | 9.7% | 12.1% | 8.3% | met |
| Tuning range, push-push | at least 7% | 7.5% | no value | 7.4% | pending |
| Band overlap | at least 1% | -11.0% | no value | -10.0% | pending |
| Combined range | at least 13% at tt | 9.7% | | | pending |
| Lowest and highest output | 75 to 110 GHz | 77.1 / 101.7 GHz | no value | 78.5 / 101.0 GHz | pending |
| Output, push-push, lowest in band | at least -20 dBm | -15.1 dBm | no value | -15.4 dBm | pending |
| Output, triple-push, lowest in band | at least -20 dBm | -18.4 dBm | -24.2 dBm | -15.9 dBm | pending |
| Rejection, push-push, ten samples | at least 15 dBc | 24.1 to 25.7 dBc | | | met |
| Rejection, triple-push, ten samples | at least 15 dBc | 17.1 to 30.2 dBc | | | met |
| Start-up after the supply ramp | at most 10 ns | 5.0 ns | no value | 4.6 ns | pending |
| Start-up after a MODE step | at most 10 ns | 5.6 ns | 4.4 ns | 5.5 ns | met |
| DC power, triple-push | at most 60 mW at tt | 48.2 mW | | | met |
| Peak collector-emitter voltage | at most 1.6 V at fast_hot | 1.49 V | 1.39 V | 1.55 V | met |
| Phase margin of the bias loops | at least 45 degrees | 59.1 | 58.2 | 48.7 | met |
| Phase noise, model rows | | | | | not built |

At slow_cold the push-push run at VTUNE 0.5 V is not settled in its window (its second harmonic moves 1.03% against 1%), so the vco bench gives no push-push band and no ramp start-up there, and the rows that need them have no value. At tt band centre the output is -13.9 dBm in push-push and -16.8 dBm in triple-push, with the triple-push ports 1.8 degrees off their 120-degree spacing (3.3 degrees at fast_hot). The bands do not overlap, and the trade-off note (doc/band_ratio.md) records four attempts, the last a combined one that is not kept. Triple-push output at slow_cold and VTUNE 0 falls to -24.2 dBm, because the core tails run in triode there (bias bench). The bias block draws 0.94 mA at tt in triple-push (bias bench). The crossed corners are in doc/crossings.md. signoff/pending lists every row and part that is not met or not built, with its figure and reason.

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
| passives/ | lumped clover inductor, CN trap and bias-T models |
| benches/ | vco and rejection decks with their post scripts and shared include, the loop-gain bench, the port bench, the bias bench |
| clovermeas/ | measurement code (run table, harmonics, frequency, envelope, start-up, settled window, port spacing, band figures) |
| scripts/tables.py | npn13G2 and varactor device tables (`make tables`) |
| scripts/tradeoff.py | band-section trade-off from the port bench (`make tradeoff`) |
| scripts/crossings.py | block benches at the crossed corners (`make crossings`), table in build/crossings/summary.md |
| tables/ | generated device and trade-off tables |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | trade-off note, crossed-corner results, design review table, design failures |

## Testbenches

| Bench | Run by | What it shows |
|---|---|---|
| vco | `signoff run`, `make vco` (tt) | both modes from a supply ramp at VTUNE 0, 0.25 and 0.5 V, both MODE steps (each step run carries the 0.25 V ramp run of its first mode), every vco row |
| rejection | `signoff run` | both modes at VTUNE 0.25 V over ten mismatch samples |
| loops | `signoff run` | return ratio of each bias loop (tail A, tail B and C, HOLD, both tuning levels) broken at one gate node, both modes, phase margin and unity-gain frequency |
| port | `make port` (three corners) | capacitance and conductance per port and per part in each mode's port pattern |
| bias | `make bias CORNER=tt` (or slow_cold, fast_hot) | settling of every bias output after the ramp and MODE edges, tail currents and Vds margins, supply current of the block with HOLD and base currents apart, open MODE pin with pad and ESD, missing IREF |
| crossings | `make crossings` | bias, port and rejection benches (no mismatch) at five crossed corners, outside CI |

## Use

Set-up and the main job (the whole VCO at tt):

```
make setup vco
```

It prints every tt figure and then ends with make's 'Error 1', because `signoff sim` exits non-zero while any row it prints misses. At tt those rows are overlap and combined_pct (the bands are apart), which signoff/pending lists.

Set-up and the tests, as CI runs them:

```
bash .ci/run
```

The project needs ngspice 45, the IHP SG13G2 kit under $PDK_ROOT, Python 3 with numpy, scipy, pytest and matplotlib, and the `signoff` tool. `signoff run signoff/clover_vco.toml` runs every bench at the tt, slow_cold and fast_hot corners and the mismatch samples, and holds each figure to the specification. Its spec checks took 1711 s on 8 cores in CI of 3ba087e, with three crossed-corner runs beside it, and the CPU minutes of that run were not measured (an earlier run of the same benches took 141 CPU minutes). Only a last line of SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending), which CI prints.
