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

Every figure is from the schematic (transistor level, kit models, estimated wire loads, lumped clover, trap and bias-T, 1 nH supply lead) and from the `signoff run signoff/clover_vco.toml` of commit 4a0d189: the vco bench at each corner, the rejection bench over ten mismatch samples at tt and the loops bench at each corner. CI of commit 19914e2 on a clean clone gave the same figures. The report of a run is build/signoff/clover_vco/report.json.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Triple-push output band | | 92.6 to 101.5 GHz | 91.2 to 102.0 GHz | 94.5 to 102.2 GHz | |
| Push-push output band | | 77.7 to 84.2 GHz | 75.9 to 82.8 GHz | 79.8 to 86.0 GHz | |
| Tuning range, triple-push | at least 7% | 9.2% | 11.2% | 7.9% | met |
| Tuning range, push-push | at least 7% | 8.0% | 8.6% | 7.4% | met |
| Band overlap | at least 1% | -10.0% | -10.2% | -9.9% | pending |
| Combined range | at least 13% at tt | 9.2% | | | pending |
| Lowest and highest output | 75 to 110 GHz | 77.7 / 101.5 GHz | 75.9 / 102.0 GHz | 79.8 / 102.2 GHz | met |
| Output, push-push, lowest in band | at least -20 dBm | -14.0 dBm | -14.4 dBm | -14.1 dBm | met |
| Output, triple-push, lowest in band | at least -20 dBm | -14.4 dBm | -17.3 dBm | -12.0 dBm | met |
| Rejection, push-push, ten samples | at least 15 dBc | 27.9 to 30.8 dBc | | | met |
| Rejection, triple-push, ten samples | at least 15 dBc | 29.9 to 35.1 dBc | | | met |
| Start-up after the supply ramp | at most 10 ns | 5.1 ns | 5.8 ns | 2.9 ns | met |
| Start-up after a MODE step | at most 10 ns | 5.5 ns | 4.3 ns | 2.4 ns | met |
| DC power, triple-push | at most 60 mW at tt | 45.2 mW | | | met |
| Peak collector-emitter voltage | at most 1.6 V at fast_hot | 1.51 V | 1.37 V | 1.57 V | met |
| Phase margin of the bias loops | at least 45 degrees | 58.4 | 58.4 | 47.4 | met |
| Phase noise, model rows | | | | | not built |

Both rejection rows also meet their 25 dBc stretch goal in all ten samples. At tt band centre the output is -12.9 dBm in push-push and -12.6 dBm in triple-push. With no mismatch the triple-push ports sit within 0.07 degrees of their 120-degree spacing and the triple-push rejection is at least 31.0 dBc in every run at every corner, because all three cores take one tail line and one base line in triple-push. The bands do not overlap, and the trade-off note (doc/band_ratio.md) records four attempts, the last a combined one that is not kept. The bias block draws 0.64 mA at tt in triple-push (make bias). The crossed corners are in doc/crossings.md. signoff/pending lists every row and part that is not met or not built, with its figure and reason.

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
| loops | `signoff run` | return ratio of each bias loop (tail line, HOLD in push-push, both tuning levels) broken at one gate node, both modes, phase margin and unity-gain frequency |
| port | `make port` (three corners) | capacitance and conductance per port and per part in each mode's port pattern |
| bias | `make bias CORNER=tt` (or slow_cold, fast_hot) | settling of every bias output after the ramp and MODE edges, tail currents and Vds margins, supply current of the block with HOLD and base currents apart, open MODE pin with pad and ESD, missing IREF |
| crossings | `make crossings` | bias, port and rejection benches (no mismatch) at five crossed corners, outside CI |

## Use

Set-up and the main job (the whole VCO at tt):

```
make setup vco
```

It prints every tt figure and then ends with make's 'Error 1', because `signoff sim` exits non-zero while any row it prints misses. At tt those rows are overlap and main_typical (combined_pct, the bands are apart), which signoff/pending lists.

Set-up and the tests, as CI runs them:

```
bash .ci/run
```

The project needs ngspice 45, the IHP SG13G2 kit under $PDK_ROOT, Python 3 with numpy, scipy, pytest and matplotlib, and the `signoff` tool. `signoff run signoff/clover_vco.toml` runs every bench at the tt, slow_cold and fast_hot corners and the mismatch samples, and holds each figure to the specification. In CI of commit 19914e2 on a clean clone with an empty HOME the spec checks took 942 s, and the whole of `.ci/run` took 16.5 minutes on 8 cores and 80 CPU minutes (user and system time under /usr/bin/time). Only a last line of SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending), which CI prints.
