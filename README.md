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

The tri_core (three cores, three varactor banks and the bias block) is drawn, and every row below is judged on its extraction. The extracted column is from `signoff run signoff/clover_vco.toml` in the working tree of commit f0b8696 with the changes committed next (the common-gate IREF input and 1 pF on IREF in every bench): the extracted tri_core (capacitance only, MOS fingers merged), the schematic buffer, the lumped clover, trap and bias-T, a 1 nH supply lead and 1 pF from IREF to VSS. The vco bench runs at each corner, the rejection bench over ten mismatch samples at tt and the loops bench at each corner. The schematic column is the signoff run of commit 4a0d189, the design before it was drawn, with estimated wire loads, four band cells, eight and seven tuning cells, 45 pH branches and no capacitance on IREF. The report of a run is build/signoff/clover_vco/report.json.

| Row | Limit | Extracted, tt / slow_cold / fast_hot | Schematic 4a0d189, tt / slow_cold / fast_hot | Status |
|---|---|---|---|---|
| Triple-push output band (GHz) | | 97.9-106.7 / 96.6-107.6 / 99.7-107.4 | 92.6-101.5 / 91.2-102.0 / 94.5-102.2 | |
| Push-push output band (GHz) | | 76.9-84.0 / 75.4-83.0 / 78.5-85.3 | 77.7-84.2 / 75.9-82.8 / 79.8-86.0 | |
| Tuning range, triple-push | at least 7% | 8.6 / 10.8 / 7.4% | 9.2 / 11.2 / 7.9% | met |
| Tuning range, push-push | at least 7% | 8.9 / 9.7 / 8.2% | 8.0 / 8.6 / 7.4% | met |
| Band overlap | at least 1% | -16.5 / -16.3 / -17.0% | -10.0 / -10.2 / -9.9% | pending |
| Combined range | at least 13% at tt | 8.9% | 9.2% | pending |
| Lowest and highest output | 75 to 110 GHz | 76.9, 106.7 / 75.4, 107.6 / 78.5, 107.4 GHz | 77.7, 101.5 / 75.9, 102.0 / 79.8, 102.2 GHz | met |
| Output, push-push, lowest in band | at least -20 dBm | -15.2 / -15.6 / -15.3 dBm | -14.0 / -14.4 / -14.1 dBm | met |
| Output, triple-push, lowest in band | at least -20 dBm | -15.5 / -19.0 / -12.7 dBm | -14.4 / -17.3 / -12.0 dBm | met |
| Rejection, push-push, ten samples at tt | at least 15 dBc | 30.1 to 32.4 dBc | 27.9 to 30.8 dBc | met |
| Rejection, triple-push, ten samples at tt | at least 15 dBc | 23.9 to 34.8 dBc | 29.9 to 35.1 dBc | met |
| Start-up after the supply ramp | at most 10 ns | 5.8 / 6.0 / 6.2 ns | 5.1 / 5.8 / 2.9 ns | met |
| Start-up after a MODE step | at most 10 ns | 6.4 / 4.2 / 2.6 ns | 5.5 / 4.3 / 2.4 ns | met |
| DC power, triple-push, tt | at most 60 mW | 45.7 mW | 45.2 mW | met |
| Peak collector-emitter voltage, fast_hot | at most 1.6 V | 1.563 V | 1.57 V | met |
| Phase margin of the bias loops | at least 45 degrees | 59.5 / 58.8 / 48.7 | 58.4 / 58.4 / 47.4 | met |
| Start-up of the drawn tri_core alone | at most 10 ns | 5.7 / 6.0 / 6.2 ns | | met |
| Phase noise, model rows | | | | not built |

The loops bench breaks each loop at a named device of the bias block, so the stability row is judged on the bias block's schematic (without wire loads) in both columns, with 1 pF on IREF. The last row is the tri_core's own configuration, `signoff run signoff/tri_core.toml` in the same tree: the extracted tri_core with the lumped clover, the CN trap and the buffer at CN, both modes from a supply ramp at VTUNE 0.25 V. It also passes the kit's KLayout DRC with no violation, matches its schematic in Magic and netgen LVS, and ends with SIGNOFF PASS.

Every row met on the schematic is met on the extracted tri_core. The push-push rejection stretch goal of 25 dBc holds in all ten samples, and the triple-push one misses it in one sample (23.9 dBc), which signoff/pending lists. At tt band centre the output is -14.1 dBm in push-push and -14.6 dBm in triple-push. With no mismatch the triple-push ports sit within 0.08 degrees of their 120-degree spacing and the triple-push rejection is at least 33.2 dBc in every run at every corner. The bands do not overlap, and the overlap fell from -10% to -16.5% at tt when the bank was resized for the drawn tank. The bias block draws 0.77 mA at tt in triple-push, of which about 0.12 mA sets the IREF pin level (make bias). The crossed corners are in doc/crossings.md. signoff/pending lists every row and part that is not met or not built, with its figure and reason.

## Layout

![tri_core layout](doc/tri_core_layout.png)

The drawn tri_core is 679.8 um by 280.6 um (190,750 um2): three slices of a varactor bank and a core over a channel of Metal4 buses, and the bias block under it. Each port is two identical pieces, joined by the clover's port lead. Extraction puts 62.8 fF of wiring on each port, 48.0 fF on each tuning gate and 14.8 to 14.9 fF on each base, 3,095 fF in all. The start-up bench ran at 5.8 s per simulated ns on the schematic, at about 105 s on Magic's finger-by-finger netlist and at 8.1 s with its fingers merged (tt, first layout), so both configurations simulate the merged netlist. The drawing, the extraction and what the drawn tank did to the design are in doc/layout.md.

## Pins

| Pin | Kind | Range |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| VTUNE | analog input | 0 to 0.5 V |
| MODE | static CMOS input | 1 triple-push, 0 push-push (also when open) |
| IREF | bias current | 100 uA sunk by the source, with at least 1 pF on the pin, which sits 10 to 70 mV above VSS |
| OUT | RF output | bias-T RF port into 50 ohms |

## Files

| Path | Contents |
|---|---|
| cells/ | core, varactor, bias, buffer, tri_core and the top cell clover_vco |
| passives/ | lumped clover inductor, CN trap and bias-T models |
| layout/ | gdstk scripts of the drawn tri_core (tri_core.py and one a leaf block), the kit PCell runner, the finger merge of the extraction, the layout picture |
| benches/ | vco, rejection and start-up decks with their post scripts and shared include, the loop-gain bench, the port bench, the bias bench |
| clovermeas/ | measurement code (run table, harmonics, frequency, envelope, start-up, settled window, port spacing, band figures) |
| scripts/tables.py | npn13G2 and varactor device tables (`make tables`) |
| scripts/tradeoff.py | band-section trade-off from the port bench (`make tradeoff`) |
| scripts/crossings.py | block benches at the crossed corners (`make crossings`), table in build/crossings/summary.md |
| tables/ | generated device and trade-off tables |
| signoff/ | sign-off configurations (clover_vco, tri_core), locked limits and the pending list |
| tests/ | pytest cases of the measurement code, the loop bench and the finger merge, and the planted faults (tests/faults) |
| doc/ | layout note and picture, trade-off note, crossed-corner results, design review table, design failures |

## Testbenches

| Bench | Run by | What it shows |
|---|---|---|
| vco | `signoff run`, `make vco` (tt) | both modes from a supply ramp at VTUNE 0, 0.25 and 0.5 V, both MODE steps (each step run carries the 0.25 V ramp run of its first mode), every vco row |
| rejection | `signoff run` | both modes at VTUNE 0.25 V over ten mismatch samples |
| startup | `signoff run signoff/tri_core.toml`, `make startup` (tt) | the drawn tri_core with the lumped clover, CN trap and buffer, both modes from a supply ramp at VTUNE 0.25 V, the drawn_startup row |
| loops | `signoff run` | return ratio of each bias loop (tail line, HOLD in push-push, both tuning levels) broken at one gate node, both modes, phase margin and unity-gain frequency |
| port | `make port` (three corners) | capacitance and conductance per port in each mode's port pattern, of the extracted tri_core and of its parts' schematics |
| bias | `make bias CORNER=tt` (or slow_cold, fast_hot) | settling of every bias output after the ramp and MODE edges, tail currents and Vds margins, supply current of the block with HOLD and base currents apart, open MODE pin with pad and ESD, missing IREF |
| crossings | `make crossings` | bias, port and rejection benches (no mismatch) at five crossed corners, outside CI, and the vco bench or another IREF capacitance when asked for (`--bench vco`, `--iref-cap 200f`) |

## Use

Set-up and the main job (the drawn tri_core and the whole VCO at tt):

```
make setup vco
```

It draws and extracts the tri_core (`make layout`), prints every tt figure and then ends with make's 'Error 1', because `signoff sim` exits non-zero while any row it prints misses. At tt those rows are overlap and main_typical (combined_pct, the bands are apart), which signoff/pending lists.

Set-up and the tests, as CI runs them:

```
bash .ci/run
```

The project needs ngspice 45, the IHP SG13G2 kit under $PDK_ROOT, KLayout with its Python ($PYTHON_EXE, default /opt/eda/bin/python3) for the kit's PCells, Magic and netgen, Python 3 with numpy, scipy, pytest, matplotlib and gdstk, and the `signoff` tool. `make test` draws and extracts the tri_core, runs pytest, then `signoff run signoff/tri_core.toml` (DRC, LVS, extraction, the start-up row at three corners and the planted layout fault) and `signoff run signoff/clover_vco.toml` (every bench at the tt, slow_cold and fast_hot corners and the mismatch samples, and the planted stability fault). CI on a clean clone of commit e724949 with an empty HOME passed (168 pytest cases, tri_core SIGNOFF PASS, clover_vco SIGNOFF OPEN with only listed items) in 29.7 minutes on 8 cores and 132.8 CPU minutes (user and system time under /usr/bin/time), within the 160 CPU minutes that CI allows, and its figures equal those of the working-tree run quoted under Results in every digit. Only a last line of SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending), which CI prints.
