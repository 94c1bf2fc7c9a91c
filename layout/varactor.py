"""Varactor bank: three pmos varactor sections behind their MIM DC blocks, with feeds and decoupling."""
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

# pmos w=8u l=0.25u ng=8: active (0, 0) to (5.34, 1.0), poly fingers from x = 0.34 every 0.63
CELL_PITCH = 5.6         # six cells a row under the 34.6 um plate
CELL_WIDTH = 5.34
FINGER_PITCH = 0.63
ROW_GAP = 1.05          # between the two rows of a pair, where their gates are contacted
STRIP_EXTENSION = 1.0   # source-drain strips out to their bar, clear of the gate ends
PAIR_SPACE = 0.5        # bar to bar between pairs


def metal(cell, n, x0, y0, x1, y1):
    kit.rect(cell, kit.METAL[n], x0, y0, x1, y1)


def cap(cell, x, y, size):
    """A cap_cmim with its Metal5 plate's lower left corner at (x, y); returns its top plate box.

    The PCell's top plate inset grows with the size, so it is read from the cell.
    """
    s = f"{size}u"
    cmim = kit.pcell("cmim", w=s, l=s)
    kit.place(cell, cmim, x + 0.6, y + 0.6)
    x0, y0, x1, y1 = kit.shapes(cmim, kit.METAL[6])[0]
    return x + 0.6 + x0, y + 0.6 + y0, x + 0.6 + x1, y + 0.6 + y1


def resistor(cell, x, y, w, l):
    """An rppd with its body's lower left corner at (x, y); returns the (low, high) head boxes."""
    kit.place(cell, kit.pcell("rppd", w=f"{w}u", l=f"{l}u"), x, y)
    return (x + 0.02, y - 0.43, x + w - 0.02, y - 0.13), (x + 0.02, y + l + 0.13, x + w - 0.02, y + l + 0.43)


def tap(cell, name, x, y, w, l):
    """A ptap1 or ntap1 at (x, y); returns its Metal1 box."""
    device = kit.pcell(name, w=f"{w}u", l=f"{l}u")
    kit.place(cell, device, x, y)
    boxes = kit.shapes(device, kit.METAL[1])
    return (x + min(b[0] for b in boxes), y + min(b[1] for b in boxes),
            x + max(b[2] for b in boxes), y + max(b[3] for b in boxes))


def varactor_pair(cell, x, y, count, count_top):
    """COUNT pmos cells from (x, y) and COUNT_TOP mirrored over the first of them, gate ends facing.

    Each finger runs on into its partner across the gap, where both ends are contacted and strapped on
    Metal2, and a via stack takes each strap up to the Metal5 plate above. The source-drain strips go
    out to a Metal1 and Metal2 bar below and above the pair, joined at both ends on Metal2. Returns the
    pair's box from bar to bar.
    """
    pmos = kit.pcell("pmos", w="8u", l="0.25u", ng="8")
    width = (count - 1) * CELL_PITCH + CELL_WIDTH
    top = y + 2.0 + ROW_GAP
    middle = y + 1.0 + ROW_GAP / 2
    kit.rect(cell, kit.PSD, x - 0.18, y - 0.3, x + width + 0.18, top + 0.3)
    for i in range(count):
        cx = x + i * CELL_PITCH
        paired = i < count_top
        kit.place(cell, pmos, cx, y)
        if paired:
            kit.place(cell, pmos, cx, top, x_reflection=True)

        # gate contacts, one a finger end
        for k in range(8):
            gx = cx + 0.465 + k * FINGER_PITCH
            kit.rect(cell, kit.GATPOLY, gx - 0.125, y + 1.0, gx + 0.125, top - 1.0)
            kit.rect(cell, kit.GATPOLY, gx - 0.15, y + 1.18, gx + 0.15, top - 1.18)
            for cy in (y + 1.25, top - 1.41):
                kit.rect(cell, kit.CONT, gx - 0.08, cy, gx + 0.08, cy + 0.16)
            metal(cell, 1, gx - 0.15, y + 1.2, gx + 0.15, top - 1.2)
            kit.rect(cell, kit.VIA[1], gx - 0.095, middle - 0.095, gx + 0.095, middle + 0.095)
        metal(cell, 2, cx + 0.315, middle - 0.15, cx + 5.025, middle + 0.15)
        kit.stack(cell, 2, 5, cx + 2.045, middle - 0.385, cx + 3.295, middle + 0.385)

        # source-drain strips out to the bars
        for k in range(9):
            sx = cx + 0.07 + k * FINGER_PITCH
            metal(cell, 1, sx, y - STRIP_EXTENSION, sx + 0.16, y)
            if paired:
                metal(cell, 1, sx, top, sx + 0.16, top + STRIP_EXTENSION)

    y0, y1 = y - STRIP_EXTENSION - 0.6, top + STRIP_EXTENSION + 0.6
    kit.via(cell, 1, x - 0.7, y0, x + width + 0.7, y0 + 0.6)
    kit.via(cell, 1, x - 0.7, y1 - 0.6, x + width + 0.7, y1)
    for sx in (x - 0.7, x + width + 0.3):
        metal(cell, 2, sx, y0, sx + 0.4, y1)
    return x - 0.7, y0, x + width + 0.7, y1


def draw(labels=True):
    cell = gdstk.Cell("varactor")
    ports = {}

    def port(name, n, x0, y0, x1, y1):
        if labels:
            kit.label(cell, n, x0, y0, x1, y1, name)
        else:
            metal(cell, n, x0, y0, x1, y1)
        ports.setdefault(name, []).append((n, x0, y0, x1, y1))

    # CAPACITORS
    # Corners of the Metal5 plates. The varactors sit under the Metal5 plates of their DC blocks and
    # reach them by via stacks alone.
    cbb = cap(cell, 0.0, 58.6, 21.6)    # P / GB
    cbt = cap(cell, 26.8, 58.6, 34.6)   # P / G
    csp = cap(cell, 67.0, 53.2, 40.0)   # SP / VSS
    csb = cap(cell, 0.0, 13.4, 40.0)    # SB / VSS
    cst = cap(cell, 45.2, 1.0, 50.0)    # ST / VSS

    # tank node P
    # Keep the bridge short and the pad inside P's own top plate: TopMetal1 over the Metal5 margin of a
    # DC block couples P to its gate node at 43 aF/um2. The bridge passes above the tuning n-well.
    kit.rect(cell, kit.METAL[6], cbb[2] - 1.0, 76.5, cbt[0] + 1.0, 79.5)
    pad = kit.snap(cbt[2] - 5.5), kit.snap(cbt[3] - 4.0), kit.snap(cbt[2] - 1.5), kit.snap(cbt[3])
    kit.via(cell, 6, *pad)
    port("P", 7, pad[0], pad[1], pad[2], 94.4)

    # VSS plates joined on Metal5
    metal(cell, 5, 41.0, 14.0, 45.4, 20.0)
    metal(cell, 5, 67.0, 52.0, 96.4, 53.4)

    # BAND SECTION
    # Each decoupling cap's top plate comes out on a TopMetal1 tab to a Metal5 island in the gap beside
    # its plate. Keep the islands 0.6 um from the plates, whose width brings in Mn.f, and the tabs
    # narrow and clear of the P plates.
    x, y = 6.0, 61.0
    band = varactor_pair(cell, x, y, 1, 1)
    metal(cell, 2, band[0], 55.2, band[0] + 4.0, band[1])
    kit.stack(cell, 2, 5, band[0], 55.2, band[0] + 4.0, 56.5)
    kit.via(cell, 5, band[0], 55.2, band[0] + 4.0, 56.5)
    metal(cell, 6, band[0], csb[3] - 1.0, band[0] + 4.0, 56.5)

    kit.rect(cell, kit.NWELL, x - 3.0, y - 0.7, band[2] - 0.39, band[3] - STRIP_EXTENSION - 0.2)
    vdd_band = tap(cell, "ntap1", x - 2.6, y - 0.2, 1.0, band[3] - STRIP_EXTENSION - 0.8 - y)

    # gate feed to VSS, its VSS head out of the plate
    vss_head, gb_head = resistor(cell, 19.0, 57.6, 1.0, 1.6)
    kit.stack(cell, 1, 5, *gb_head)
    kit.stack(cell, 1, 4, *vss_head)
    metal(cell, 4, 19.02, 53.6, 19.98, vss_head[3])
    kit.via(cell, 4, 19.02, 53.6, 19.98, 54.4)

    # band feed
    vband_head, sb_head = resistor(cell, 1.2, 55.5, 2.0, 1.28)
    kit.via(cell, 1, *sb_head)
    metal(cell, 2, sb_head[0], sb_head[1], band[0], sb_head[3])
    kit.stack(cell, 1, 3, *vband_head)
    metal(cell, 3, vband_head[0], 0.0, vband_head[2], vband_head[3])

    # TUNING SECTIONS
    # triple-push pair at the bottom, push-push pair over it
    x, y = 28.5, 62.5
    triple = varactor_pair(cell, x, y, 6, 5)
    push = varactor_pair(cell, x, triple[3] + PAIR_SPACE + STRIP_EXTENSION + 0.6, 6, 5)

    # triple-push source-drain down to its decoupling
    metal(cell, 2, 50.0, 52.8, 54.0, triple[1])
    kit.stack(cell, 2, 5, 50.0, 52.8, 54.0, 54.1)
    kit.via(cell, 5, 50.0, 52.8, 54.0, 54.1)
    metal(cell, 6, 50.0, cst[3] - 1.0, 54.0, 54.1)

    # push-push source-drain out to its decoupling
    sp_bottom, sp_top = push[1] + 1.5, push[1] + 4.5
    metal(cell, 2, push[2] - 0.4, sp_bottom, 66.4, sp_top)
    kit.stack(cell, 2, 5, 65.14, sp_bottom, 66.4, sp_top)
    kit.via(cell, 5, 65.14, sp_bottom, 66.4, sp_top)
    metal(cell, 6, 65.14, sp_bottom, csp[0] + 1.0, sp_top)

    # The far cells sit more than 20 um from the side tap (LU.a), so a second tap runs along the top.
    kit.rect(cell, kit.NWELL, x - 3.0, y - 0.7, push[2] - 0.39, push[3] + 1.6)
    vdd_tune = tap(cell, "ntap1", x - 2.6, y - 0.2, 1.0, push[3] + 1.3 - y)
    vdd_top = tap(cell, "ntap1", x - 1.2, push[3] + 0.5, push[2] - x, 0.78)
    metal(cell, 1, vdd_tune[2], vdd_top[1], vdd_top[0], vdd_top[3])

    # tuning feed, its VTUNE head out of the plate
    vtune_head, g_head = resistor(cell, 30.0, 57.6, 1.0, 1.6)
    kit.stack(cell, 1, 5, *g_head)
    kit.stack(cell, 1, 3, *vtune_head)
    metal(cell, 3, 29.9, 0.0, 31.1, vtune_head[3])

    # section feeds
    vttp_head, st_head = resistor(cell, 46.0, 53.5, 2.0, 1.28)
    kit.via(cell, 1, *st_head)
    metal(cell, 2, st_head[0], st_head[1], 50.0, st_head[3])
    kit.stack(cell, 1, 3, *vttp_head)
    metal(cell, 3, vttp_head[0], 0.0, vttp_head[2], vttp_head[3])

    vtpp_head, sp_head = resistor(cell, 64.4, 61.0, 2.0, 1.28)
    kit.via(cell, 1, *sp_head)
    metal(cell, 2, sp_head[0], sp_head[1], sp_head[2], sp_bottom)
    kit.stack(cell, 1, 3, *vtpp_head)
    metal(cell, 3, vtpp_head[0], 0.0, vtpp_head[2], vtpp_head[3])

    # SUPPLIES
    # well ties down to the VDD pin
    for box in (vdd_band, vdd_tune):
        kit.stack(cell, 1, 3, box[0], box[1], box[2], box[1] + 0.6)
        metal(cell, 3, box[0], 2.0, box[2], box[1] + 0.6)
    metal(cell, 2, vdd_band[0], 2.0, vdd_tune[2], 4.0)
    kit.via(cell, 2, vdd_band[0], 2.0, vdd_band[2], 4.0)
    kit.via(cell, 2, vdd_tune[0], 2.0, vdd_tune[2], 4.0)
    kit.via(cell, 2, 10.0, 2.0, 14.0, 4.0)

    # substrate ties under the VSS plates
    for tx, ty in ((19.0, 50.0), (8.0, 50.0), (52.0, 48.0), (58.0, 48.0), (70.0, 62.0), (70.0, 72.0)):
        box = tap(cell, "ptap1", tx, ty, 1.0, 1.0)
        kit.stack(cell, 1, 5, *box)

    # VSS pin up to its plate
    kit.stack(cell, 3, 5, 86.0, 0.0, 92.0, 3.0)

    # PORTS
    port("VBAND", 3, vband_head[0], 0.0, vband_head[2], 2.0)
    port("VTUNE", 3, 29.9, 0.0, 31.1, 2.0)
    port("VT_TP", 3, vttp_head[0], 0.0, vttp_head[2], 2.0)
    port("VT_PP", 3, vtpp_head[0], 0.0, vtpp_head[2], 2.0)
    port("VDD", 3, 10.0, 0.0, 14.0, 4.0)
    port("VSS", 3, 86.0, 0.0, 92.0, 3.0)

    (x0, y0), _ = cell.bounding_box()
    assert abs(x0) < 1e-6 and abs(y0) < 1e-6, (x0, y0)
    return cell, ports


if __name__ == "__main__":
    top, _ = draw()
    kit.write(top, os.path.join(kit.ROOT, "build", "gds", "varactor.gds"))
