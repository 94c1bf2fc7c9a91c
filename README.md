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

Every figure is from the schematic (transistor level, kit models, estimated wire loads, lumped clover, trap and bias-T) and from one run of `signoff run signoff/clover_vco.toml`, the one that the test command makes in a fresh clone of the committed circuit: the vco bench at each corner and the rejection bench over ten mismatch samples at tt. The report of a run is build/signoff/clover_vco/report.json.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Triple-push output band | | 92.3 to 101.7 GHz | 91.6 to 103.4 GHz | 93.0 to 101.0 GHz | |
| Push-push output band | | 77.2 to 83.3 GHz | 76.4 to 82.1 GHz | 78.6 to 84.8 GHz | |
| Tuning range, triple-push | at least 7% | 9.7% | 12.1% | 8.3% | met |
| Tuning range, push-push | at least 7% | 7.7% | 7.2% | 7.6% | met |
| Band overlap | at least 1% | -10.7% | -11.6% | -9.6% | pending |
| Combined range | at least 13% at tt | 9.7% | | | pending |
| Lowest and highest output | 75 to 110 GHz | 77.2 / 101.7 GHz | 76.4 / 103.4 GHz | 78.6 / 101.0 GHz | met |
| Output, push-push, lowest in band | at least -20 dBm | -15.0 dBm | -15.3 dBm | -15.2 dBm | met |
| Output, triple-push, lowest in band | at least -20 dBm | -18.4 dBm | -24.2 dBm | -15.9 dBm | pending |
| Rejection, push-push, ten samples | at least 15 dBc | 24.7 to 25.6 dBc | | | met |
| Rejection, triple-push, ten samples | at least 15 dBc | 17.7 to 34.4 dBc | | | met |
| Start-up after the supply ramp | at most 10 ns | 4.9 ns | 6.4 ns | 4.4 ns | met |
| Start-up after a MODE step | at most 10 ns | 5.5 ns | 4.1 ns | 5.3 ns | met |
| DC power, triple-push | at most 60 mW at tt | 48.2 mW | | | met |
| Peak collector-emitter voltage | at most 1.6 V at fast_hot | 1.44 V | 1.40 V | 1.52 V | met |
| Phase noise, model rows | | | | | not built |

At tt band centre the output is -13.9 dBm in push-push and -16.8 dBm in triple-push, with the triple-push ports 1.8 degrees off their 120-degree spacing. Over the ten mismatch samples the triple-push ports sit 0.6 to 6.9 degrees off, with a port amplitude spread of 1.3% to 10.1%. The bands do not overlap. The trade-off note (doc/band_ratio.md) shows why no band section closes the ratio within the 60 mW limit. Triple-push output at slow_cold and VTUNE 0 falls to -24.2 dBm, where the core margin is 1.6. The bias block draws 0.94 mA at tt (bias bench), and some of its lines still settle later than 3 ns after the ramp or 2 ns after a MODE edge. signoff/pending lists every row and part that is not met or not built, with its figure and reason.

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
| benches/ | vco and rejection decks with their post scripts and shared include, the port bench, the bias bench |
| clovermeas/ | measurement code (run table, harmonics, frequency, envelope, start-up, settled window, port spacing, band figures) |
| scripts/tables.py | npn13G2 and varactor device tables (`make tables`) |
| scripts/tradeoff.py | band-section trade-off from the port bench (`make tradeoff`) |
| tables/ | generated device and trade-off tables |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | trade-off note, design review table, design failures |

## Testbenches

| Bench | Run by | What it shows |
|---|---|---|
| vco | `signoff run`, `make vco` (tt) | both modes from a supply ramp at VTUNE 0, 0.25 and 0.5 V, both MODE steps (each step run carries the 0.25 V ramp run of its first mode), every vco row |
| rejection | `signoff run` | both modes at VTUNE 0.25 V over ten mismatch samples |
| port | `make port` (three corners) | capacitance and conductance per port and per part in each mode's port pattern |
| bias | `make bias CORNER=tt` (or slow_cold, fast_hot) | settling of every bias output after the ramp and MODE edges, tail currents, open MODE pin, missing IREF |

## Use

Set-up and the main job (the whole VCO at tt):

```
make setup vco
```

Set-up and the tests, as CI runs them:

```
bash .ci/run
```

The project needs ngspice 45, the IHP SG13G2 kit under $PDK_ROOT, Python 3 with numpy, scipy, pytest and matplotlib, and the `signoff` tool. `signoff run signoff/clover_vco.toml` runs every bench at the tt, slow_cold and fast_hot corners and the mismatch samples, and holds each figure to the specification. It takes about 141 CPU minutes (28 minutes on 8 cores). Only a last line of SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending), which CI prints.
