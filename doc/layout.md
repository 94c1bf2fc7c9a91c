# Drawn tri_core

![tri_core layout](tri_core_layout.png)

The tri_core (three cores, three varactor banks and the bias block) is drawn by four short gdstk scripts: layout/core.py, layout/varactor.py and layout/bias.py each draw one leaf block, and layout/tri_core.py places them and draws the wiring between them. The devices are the kit's own. MOSFETs, rppd, rhigh and cap_cmim come from its PCells, which KLayout's Python ($PYTHON_EXE) runs one at a time through layout/pcell_gen.py into build/pcells. The npn13G2 is the kit's cell from sg13g2_pr.gds with its device texts. `make layout` writes build/gds/tri_core.gds, extracts it and merges its fingers, and `make layout-picture` redraws the picture above (layout/picture.py). The GDS is not committed.

The cell is 679.8 um by 280.6 um (190,750 um2). The blocks take 68,500 um2 of it. The rest is the bus channel and the space beside the bias block.

## Floorplan

We place three identical slices side by side, each a varactor bank and the core whose collector PA shares its port. A channel of twelve Metal4 buses, one a net, runs under the slices, and the bias block sits under the channel. Block pins come down on Metal3 to a via stack in the channel margin and on Metal5 stubs to their buses, and the bias block's pins go up on Metal3. VTUNE, VDD and VSS are labelled on their buses, and IREF, MODE and BUFB on the bias block's pins.

Every port is drawn as two pieces. One piece is the varactor bank and the PA of one core on a 2 um TopMetal2 strap, and the other is the PB of the next core. All three ports therefore carry the same drawn wiring. Ports joined in the layout could not have that in a row of slices, because one of them would need a strap along the whole row. The clover's port leads join the pieces. They are part of the lumped clover, not drawn, and clover_vco keeps its 5 fF estimate for each lead. Both configurations list P1, P2 and P3 as joined.

| Block | Size | Drawn as |
|---|---|---|
| core | 102.4 x 76.6 um | twelve HBTs in two rows, 1 2 1 2 1 2 over 2 1 2 1 2 1; each tail six ng=6 cells, two columns alternating; base resistors, hold resistors and caps mirrored about the centre; collectors on one 2 um TopMetal2 bus a row and side |
| varactor | 108.2 x 94.4 um | cell pairs mirrored with their gates meeting between the rows, under the Metal5 plate of their DC block (band 1 + 1, triple-push 6 + 5, push-push 6 + 5) |
| bias | 107.6 x 133.2 um | ten rows in five pairs facing Metal3 channels, one track a net, 1 um rails over continuous taps |

The collector buses of PA and PB sit on different rows, so the core is mirror-symmetric in its devices and wire types but not in every wire. Matched devices of the bias block sit side by side without common-centroid placement. Ten bias devices are drawn with another finger count than their schematic ng, at the same width and length.

## Extraction

Magic extracts capacitance only (no inductance, so the clover and bias-T stay lumped). The drawn tri_core carries 3,095 fF of wiring capacitance. The wire loads estimated in the schematics are gone from every bench.

| Net | Wiring, drawn | Estimate in the schematic |
|---|---|---|
| each port | 62.8 fF (about 20 fF from each of its two cores, 12.5 fF from the bank, the rest the strap) | 11 fF |
| tuning gate G | 48.0 fF | 4 fF |
| band gate GB | 12.2 fF | 3 fF |
| each base | 14.8 to 14.9 fF | 4 fF |

Magic writes every gate finger as a device of its own (1,308 MOS instances), which ran the start-up bench about 18 times slower than the schematic. layout/merge_fingers.py merges fingers with the same model, length and terminals into one device with their summed width, junction areas and perimeters, and the RF varactor fingers into cells of eight fingers repeated with m, as drawn. The 113 merged devices and all of Magic's capacitors form the extraction that both configurations simulate (their `extracted` key), and signoff checks it against the schematic and against Magic's capacitance.

| Netlist of the first layout, start-up bench at tt | Seconds per simulated ns | Triple-push, VTUNE 0.25 V |
|---|---|---|
| schematic | 5.8 | 98.1 GHz |
| Magic's, finger by finger | about 105 | 84.6 GHz |
| Magic's, fingers merged | 8.1 | 89.0 GHz |

Note that the two extractions differ by 5% in frequency. Each varactor finger simulated as an RF device of its own carries more fixed gate capacitance than the eight-finger cell, which is how the schematic, the device tables and the drawn PCells have it. The rows are judged on the merged netlist.

## What the drawn tank did to the design

The first extraction put 113 fF on each port against the 11 fF that the schematic estimated, and pulled triple-push down 9% and push-push 18% at tt. We redrew the collector and gate wiring (63 fF a port), then resized the bank for the capacitance that remains: two band cells, eleven triple-push and eleven push-push cells, clover branches of 35.9 pH and a larger XCN. doc/failures.md (Drawn tank pulled both bands down) has the steps. Every row met on the schematic is met on the extraction (README, Results), and the overlap, which was already out of reach, fell from -10% to -16.6% at tt.

## Checks

| Check | Tool | Result (signoff run of signoff/tri_core.toml, working tree of commit 1a259f0 with 35.9 pH branches) |
|---|---|---|
| drc | kit's KLayout deck, one thread | no violation; density and antenna rules not run |
| lvs | Magic extraction, netgen | match, with P1, P2 and P3 taken as joined |
| pex | Magic, capacitance only | 3,095 fF of wiring, the merged netlist checked against it |
| drawn_startup | startup bench, extracted | 5.39 ns at tt, 6.02 ns at slow_cold, 2.99 ns at fast_hot (limit 10 ns) |
| faults | tests/faults/tail_bus_slip.patch | core B's tail pin dropped on the TAIL_A bus, caught by LVS |
