"""Layout of the cross-coupled npn13G2 core (cells/core.sp)."""
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

# Everything below is drawn about the vertical centre line x = 0 and shifted right by OX at the end
OX = 51.2

# HBT array
PITCH = 6.7                  # HBT ring to ring, pSD abutting
Y_ROW2 = 61.0                # lower row, mirrored so the bases face the upper row
Y_ROW1 = Y_ROW2 + 6.66       # pSD abutting
Y_MID = (Y_ROW1 + Y_ROW2) / 2
ROW1 = (1, 2, 1, 2, 1, 2)
ROW2 = (2, 1, 2, 1, 2, 1)
COLUMNS = [(c - 2.5) * PITCH for c in range(6)]

# collector wiring in the row's own frame (row 2 mirrored)
PAD_X = 0.5                  # Metal1 to Metal5 pad over the collector strip, 2 x 2 vias a level
PAD_Y0, PAD_Y1 = 1.5, 2.27   # clear of the emitter's Metal2
NEAR_Y = 1.885               # TopMetal2 bus over the strips
FAR_Y = NEAR_Y + 5.0         # TopMetal2 bus of the other side, 3 um clear of the near one
TOP = Y_ROW1 + FAR_Y + 2.1   # just over the side 2 coupling cap

# base tracks between the rows (Metal4), emitter tracks below the array (Metal4)
B_TRACK = {1: (Y_MID + 1.05, Y_MID + 1.65), 2: (Y_MID - 1.65, Y_MID - 1.05)}
E_TRACK = {1: (47.2, 48.4), 2: (45.3, 46.5)}   # well below the side 1 bus under row 2
E_LINE = 1.9                 # emitter line offset from the column centre
E_DROP = 6.7                 # emitter drops to the tails and the emitter caps

# tails
TAIL_Y0 = 8.0
TAIL_PITCH = 6.5
TAIL_ROWS = 6
FINGER_PITCH = 0.68
TAIL_WIDTH = 4.38            # nmos w=30u ng=6
TAIL_GAP = 0.6

# coupling caps: each sits on the side of its collector net's port
CC_X = 24.5                  # MIM inner edge
# MIM bottom edges, so that each top plate spans both buses of its side with room for their TopVia2
CC_Y = {1: Y_ROW2 - FAR_Y - 1.5, 2: Y_ROW1 + FAR_Y + 0.95 - 19.45}
CE_X = 10.6                  # emitter cap MIM inner edge
BIAS_X = 23.0
HOLD_X = 8.0


def side_sign(side):
    return -1 if side == 1 else 1


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, n, x0, y0, x1, y1):
        layer = kit.METAL[n] if isinstance(n, int) else n
        kit.rect(self.cell, layer, x0 + OX, y0, x1 + OX, y1)

    def via(self, n, x0, y0, x1, y1):
        kit.via(self.cell, n, x0 + OX, y0, x1 + OX, y1)

    def stack(self, lo, hi, x0, y0, x1, y1):
        kit.stack(self.cell, lo, hi, x0 + OX, y0, x1 + OX, y1)

    def place(self, device, x, y, x_reflection=False):
        kit.place(self.cell, device, x + OX, y, x_reflection=x_reflection)


def top_vias(d, x, y):
    """Two TopVia1 on a Metal5 pad, a TopMetal1 pad and a TopVia2 into the TopMetal2 bus at (x, y)."""
    d.rect(5, x - PAD_X, y - 0.73, x + PAD_X, y + 0.73)
    for dy in (-0.42, 0.42):
        d.rect(kit.VIA[5], x - 0.21, y + dy - 0.21, x + 0.21, y + dy + 0.21)
    d.rect(6, x - 0.95, y - 1.05, x + 0.95, y + 1.05)
    d.rect(kit.VIA[6], x - 0.45, y - 0.45, x + 0.45, y + 0.45)


def draw(labels=True):
    cell = gdstk.Cell("core")
    d = Drawing(cell)
    npn = kit.npn13g2()
    nmos = kit.pcell("nmos", w="30u", l="0.3u", ng="6")
    cap_cc = kit.pcell("cmim", w="20u", l="20u")
    cap_ce = kit.pcell("cmim", w="40u", l="40u")
    res_base = kit.pcell("rppd", w="0.5u", l="2.9u")
    res_hold = kit.pcell("rppd", w="0.5u", l="1.95u")

    # HBT ARRAY
    e_lines = {1: [-E_DROP], 2: [E_DROP]}
    stubs = {1: [], 2: []}
    columns = {}
    for c, xc in enumerate(COLUMNS):
        for row, y, sides in ((1, Y_ROW1, ROW1), (2, Y_ROW2, ROW2)):
            side = sides[c]
            up = 1 if row == 1 else -1
            d.place(npn, xc, y, x_reflection=(row == 2))

            # collector: small pad up to Metal5, then top vias into the bus of its side
            # Row 1 collectors of side 1 and row 2 collectors of side 2 take the bus over the strips;
            # the others reach the bus beyond on a Metal5 strip.
            d.rect(1, xc - PAD_X, y + up * 1.01, xc + PAD_X, y + up * PAD_Y1)
            d.stack(1, 5, xc - PAD_X, y + up * PAD_Y0, xc + PAD_X, y + up * PAD_Y1)
            near = (row == 1) == (side == 1)
            bus_y = y + up * (NEAR_Y if near else FAR_Y)
            if not near:
                d.rect(5, xc - PAD_X, y + up * PAD_Y0, xc + PAD_X, bus_y + up * 0.73)
            top_vias(d, xc, bus_y)
            columns.setdefault((side, row), []).append(xc)

            # emitter: Metal3 line beside the core down to its track
            # The two devices of a column take opposite lanes, mirrored about the centre line.
            d.via(2, xc - 0.925, y - 0.3, xc + 0.925, y + 0.3)
            lane = 1 if (c < 3) == (row == 1) else -1
            xl = xc + lane * E_LINE
            e_lines[side].append(xl)
            d.rect(3, min(xl - 0.3, xc), y - 0.3, max(xl + 0.3, xc), y + 0.3)
            e0, e1 = E_TRACK[side]
            d.rect(3, xl - 0.3, e0, xl + 0.3, y + 0.3)
            d.via(3, xl - 0.3, e0, xl + 0.3, e1)

            # base: narrow Metal1 stub from the outer end of the base strip to its track
            # The two stubs of a column face each other over the other row's track; at the strip
            # ends they stay 1.23 um apart.
            b0, b1 = B_TRACK[side]
            xs = xc + lane * 0.795
            stubs[side].append(xs)
            strip = y - up * 1.02
            if row == 1:
                d.rect(1, xs - 0.18, b0, xs + 0.18, strip)
            else:
                d.rect(1, xs - 0.18, strip, xs + 0.18, b1)
            d.stack(1, 4, xs - 0.18, b0, xs + 0.18, b1)

    # COLLECTOR BUSES
    # Each side's two TopMetal2 buses end over the top plate of its coupling cap, which joins them,
    # and the port strap rises from the row 1 bus over the same plate.
    for side in (1, 2):
        s = side_sign(side)
        d.place(cap_cc, -CC_X - 20.0 if side == 1 else CC_X, CC_Y[side])
        for row, y in ((1, Y_ROW1), (2, Y_ROW2)):
            up = 1 if row == 1 else -1
            near = (row == 1) == (side == 1)
            yc = y + up * (NEAR_Y if near else FAR_Y)
            centres = columns[side, row]
            far = max(centres) + 1.05 if side == 1 else min(centres) - 1.05
            d.rect(7, s * (CC_X + 2.45), yc - 1.0, far, yc + 1.0)
            d.rect(kit.VIA[6], s * (CC_X + 1.05), yc - 0.45, s * (CC_X + 1.95), yc + 0.45)
            if row == 1:
                d.rect(7, s * (CC_X + 2.45), yc - 1.0, s * (CC_X + 0.45), TOP)

    # BASE TRACKS
    # A base runs to the coupling cap on the other side, whose bottom plate it is.
    for side in (1, 2):
        s = -side_sign(side)
        b0, b1 = B_TRACK[side]
        end = min(stubs[side]) - 0.18 if s > 0 else max(stubs[side]) + 0.18
        d.rect(4, s * (CC_X + 0.5), b0, end, b1)
        d.stack(4, 5, s * (CC_X + 0.5), b0, s * (CC_X - 0.3), b1)

    # emitter tracks and drops
    for side in (1, 2):
        s = side_sign(side)
        e0, e1 = E_TRACK[side]
        d.rect(4, min(e_lines[side]) - 0.3, e0, max(e_lines[side]) + 0.3, e1)
        d.via(3, s * E_DROP - 0.3, e0, s * E_DROP + 0.3, e1)
        d.rect(3, s * E_DROP - 0.3, 6.03, s * E_DROP + 0.3, e0)

    # substrate ties round the array
    ring_y0, ring_y1 = Y_ROW2 - 4.59, Y_ROW1 + 4.59
    column_tap = kit.pcell("ptap1", w="0.78u", l=f"{ring_y1 - ring_y0:.2f}u")
    row_tap = kit.pcell("ptap1", w="40.8u", l="0.78u")
    for s in (-1, 1):
        d.place(column_tap, s * 21.01 - 0.39, ring_y0)
        d.rect(1, s * 21.01 - 0.25, 45.55, s * 21.01 + 0.25, ring_y0 + 0.5)
        d.stack(1, 5, s * 21.01 - 0.39, 45.55, s * 21.01 + 0.39, 46.1)
    for y in (ring_y0, ring_y1 - 0.78):
        d.place(row_tap, -20.4, y)
        d.rect(1, -21.26, y + 0.14, 21.26, y + 0.64)
        d.rect(kit.PSD, -21.43, y - 0.03, 21.43, y + 0.81)

    # BASE FEEDS
    for side in (1, 2):
        s = -side_sign(side)
        b0, b1 = B_TRACK[side]
        origin_y = b0 + 0.05 - 3.03
        xr = s * BIAS_X - 0.25
        d.place(res_base, xr, origin_y)
        d.via(1, xr + 0.02, b0 + 0.05, xr + 0.48, b0 + 0.35)
        d.stack(2, 4, xr + 0.02, b0, xr + 0.48, b1)
        head0 = origin_y - 0.43
        d.stack(1, 3, xr + 0.02, head0 - 0.1, xr + 0.48, head0 + 0.3)
        d.rect(3, s * BIAS_X - 0.3, 1.4, s * BIAS_X + 0.3, head0 + 0.3)
        d.via(2, s * BIAS_X - 0.3, 1.4, s * BIAS_X + 0.3, 2.0)

    # EMITTER CAPS
    for side in (1, 2):
        s = side_sign(side)
        d.place(cap_ce, -CE_X - 40.0 if side == 1 else CE_X, 5.5)
        d.stack(3, 6, s * E_DROP - 0.82, 43.0, s * E_DROP + 0.82, 44.64)
        d.rect(6, s * E_DROP, 43.0, s * (CE_X + 0.9), 44.64)

    # TAILS
    for r in range(TAIL_ROWS):
        y = TAIL_Y0 + r * TAIL_PITCH
        order = (1, 2) if r % 2 == 0 else (2, 1)
        for column, side in enumerate(order):
            x0 = -TAIL_WIDTH - TAIL_GAP / 2 if column == 0 else TAIL_GAP / 2
            d.place(nmos, x0, y)
            drains = [x0 + 0.15 + FINGER_PITCH * k for k in range(1, 7, 2)]
            for k in range(0, 7, 2):
                xs = x0 + 0.07 + FINGER_PITCH * k
                d.rect(1, xs, y - 0.6, xs + 0.16, y)
            s = side_sign(side)
            strap0 = y + (3.2 if side == 1 else 1.2)
            for xd in drains:
                d.via(1, xd - 0.15, strap0, xd + 0.15, strap0 + 0.6)
            far = min(drains) - 0.15 if side == 2 else max(drains) + 0.15
            d.rect(2, s * (E_DROP + 0.3), strap0, far, strap0 + 0.6)
            d.via(2, s * E_DROP - 0.3, strap0, s * E_DROP + 0.3, strap0 + 0.6)

            # gate bar
            d.rect(kit.GATPOLY, x0 + 0.34, y + 5.1, x0 + TAIL_WIDTH - 0.34, y + 5.5)
            for j in range(6):
                xg = x0 + 0.49 + FINGER_PITCH * j
                d.rect(kit.CONT, xg - 0.08, y + 5.22, xg + 0.08, y + 5.38)
        d.rect(1, -TAIL_WIDTH - TAIL_GAP / 2 + 0.34, y + 5.2, TAIL_WIDTH + TAIL_GAP / 2 - 0.34, y + 5.5)
        d.stack(1, 3, -0.5, y + 5.2, 0.5, y + 5.5)

        # source rail out to the emitter caps' bottom plates
        d.rect(1, -10.4, y - 0.6, 10.4, y - 0.3)
        for s in (-1, 1):
            d.stack(1, 5, s * 10.0 - 0.4, y - 0.6, s * 10.0 + 0.4, y - 0.3)
    tail_top = TAIL_Y0 + (TAIL_ROWS - 1) * TAIL_PITCH + 5.5
    d.rect(3, -0.5, 0.0, 0.5, tail_top)

    tail_tap = kit.pcell("ptap1", w="0.78u", l=f"{tail_top - TAIL_Y0 + 0.6:.2f}u")
    for s in (-1, 1):
        d.place(tail_tap, s * 5.61 - 0.39, TAIL_Y0 - 0.6)

    # EMITTER HOLD
    for side in (1, 2):
        s = side_sign(side)
        xr = s * HOLD_X - 0.25
        d.place(res_hold, xr, 4.0)
        d.rect(1, xr + 0.02, 2.6, xr + 0.48, 3.87)
        d.via(1, xr + 0.02, 2.6, xr + 0.48, 3.2)
        d.stack(1, 3, xr + 0.02, 6.03, xr + 0.48, 6.43)
        d.rect(3, min(xr + 0.02, s * E_DROP), 6.03, max(xr + 0.48, s * E_DROP), 6.43)
    d.rect(2, -HOLD_X - 0.23, 2.6, HOLD_X + 0.23, 3.2)
    d.rect(2, -BIAS_X - 0.3, 1.4, BIAS_X + 0.3, 2.0)

    # PORTS
    ports = {
        "PA": [(7, -CC_X - 2.45, TOP - 2.0, -CC_X - 0.45, TOP)],
        "PB": [(7, CC_X + 0.45, TOP - 2.0, CC_X + 2.45, TOP)],
        "BIAS": [(3, -2.5, 0.0, -1.5, 2.0)],
        "TAIL": [(3, -0.5, 0.0, 0.5, 2.0)],
        "HOLD": [(3, 1.5, 0.0, 2.5, 3.2)],
        "VSS": [(3, -44.0, 0.0, -36.0, 2.5), (3, 36.0, 0.0, 44.0, 2.5)],
    }
    d.via(2, -2.5, 1.4, -1.5, 2.0)
    d.via(2, 1.5, 2.6, 2.5, 3.2)
    for s in (-1, 1):
        d.stack(3, 5, s * 40.0 - 4.0, 2.5, s * 40.0 + 4.0, 4.6)
        d.rect(5, s * 40.0 - 4.0, 2.5, s * 40.0 + 4.0, 5.0)

    shifted = {}
    for name, boxes in ports.items():
        shifted[name] = []
        for n, x0, y0, x1, y1 in boxes:
            box = (n, round(x0 + OX, 3), round(y0, 3), round(x1 + OX, 3), round(y1, 3))
            shifted[name].append(box)
            if labels:
                kit.label(cell, n, *box[1:], name)
            else:
                kit.rect(cell, kit.METAL[n], *box[1:])

    (x0, y0), _ = cell.bounding_box()
    assert abs(x0) < 1e-6 and abs(y0) < 1e-6, (x0, y0)
    return cell, shifted


if __name__ == "__main__":
    top, _ = draw()
    kit.write(top, os.path.join(kit.ROOT, "build", "gds", "core.gds"))
