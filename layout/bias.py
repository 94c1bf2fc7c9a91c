"""Bias block layout: device rows facing Metal3 channels, Metal4 verticals, MIM caps on top."""
import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import CONT, GATPOLY, METAL, NWELL, rect, snap, via  # noqa: E402

NETLIST = os.path.join(kit.ROOT, "cells", "bias.sp")
OUT = os.path.join(kit.ROOT, "build", "gds", "bias.gds")

# ROWS
# Even rows face up (rail below, channel above), odd rows face down. Rails are shared between
# the rows that meet at them, so the row kinds run n p p n n p p n n p.
ROWS = [
    ("n", ["XNV", "XNVG", "XNTG", "XNXB", "XNCB", "XNCA", "XNPA", "XNPB", "XNSB", "XNRF",
           "XRBUF", "XRRF"]),
    ("p", ["XPV", "XPVG", "XPTG", "XPSB", "XPOB", "XPOA", "XPEA", "XPRF", "XPNR"]),
    ("p", ["XPWT", "XPUT", "XPUS", "XPDT", "XPCT", "XPGT", "XPRT"]),
    ("n", ["XNXT", "XNDT", "XNAT", "XNBT", "XNTT", "XNLT", "XNMT", "XNAD", "XNAM", "XNKT",
           "XNKA", "XNJT", "XNGT", "XRST", "XROT"]),
    ("n", ["XNDP", "XNBS", "XNBL", "XNAP", "XNAS", "XNBP", "XNVP", "XNUP", "XNMD", "XNGA",
           "XNKP", "XNGL", "XNGP", "XNAQ", "XNAR", "XROP"]),
    ("p", ["XPXP", "XPUP", "XPUQ", "XPEP", "XPCB", "XPGB", "XPEH", "XPCA", "XPMP", "XPRP"]),
    ("p", ["XPI1", "XPI2", "XPI3", "XPKI", "XPK1", "XPK2", "XPKB", "XPH2", "XPHX"]),
    ("n", ["XNMW", "XNMK", "XNI1", "XNI2", "XNI3", "XNKI", "XNBB", "XNK1", "XNK2", "XNH1",
           "XNHS", "XNHT", "XNHX", "XNH2", "XRKD", "XRH"]),
    ("n", ["XMRA", "XNQA", "XNLV", "XMLV", "XRLC", "XRRB", "XNRC", "XNRB", "XRRS"]),
    ("p", ["XPDA", "XPMA", "XPH1", "XPH3", "XPOT", "XPOP", "XPBB", "XRM", "XRBA"]),
]
RAILS = ["VSS", "VDD", "VSS", "VDD", "VSS", "VDDM"]  # below row 0, then between row pairs, then above row 9

# drawn finger counts where the schematic's would give an off-grid or overlong finger
FINGERS = {"XPDA": 10, "XPMA": 4, "XPRT": 24, "XPRP": 24, "XPCT": 3, "XPDT": 3, "XPCB": 6,
           "XPEP": 5, "XPGB": 8, "XNVP": 2}

# drivers of the wide nets: wide drain drops and source feeds
POWER = {"XNV", "XPV", "XNTG", "XPTG", "XPUT", "XPWT", "XNXT", "XPUP", "XPXP", "XNDP", "XPBB",
         "XNBB", "XPKB", "XPH2", "XNXB", "XPOB", "XPSB", "XNDT"}
WIDE_NETS = {"VBAND", "TAIL_A", "TAIL_BC", "VT_TP", "VT_PP", "BIAS_BC", "HOLD", "UT", "SB",
             "BIAS_A"}

RAIL_RESISTORS = ["XRM", "XRBA"]  # in the VDDM row, one head on the rail, outside the well
CAPS = ["XCM", "XCBA", "XCKD", "XCET", "XCEP", "XCKP"]
CAP_TARGET = {"VDDM": "rail", "BIAS_A": 4, "MBD": 3, "ET": 1, "EP": 2, "MODEB": 2, "GP": 2}

PORTS = ["VDD", "VSS", "IREF", "MODE", "BIAS_A", "BIAS_BC", "TAIL_A", "TAIL_BC", "HOLD", "EA",
         "VBAND", "VT_TP", "VT_PP", "BUFB"]

# nets shared by both rows of a channel that take the lowest tracks, so that drops do not cross
SHARED_LEAD = {0: ["TAIL_BC", "VG"], 1: ["VSS", "VT_TP", "ET"], 2: ["GP", "MODEB", "VT_PP"],
               3: ["XH", "HOLD", "KB", "BIAS_BC", "MODEB", "MBD", "MODEI", "MODE"]}

# local row frame, y from the active edge towards the channel
BAR = (0.25, 0.55)         # gate poly bar above the fingers
PAD = (-0.75, -0.45)       # gate contact and Via1 left of the first finger
BUS = (-1.05, -0.45)       # source bus of a device off the rail
RAIL = (-2.3, -1.3)
GAP = 0.6                  # between device footprints
TRACK_SPACE = 0.3


def read_netlist():
    devices = {}
    with open(NETLIST) as f:
        for line in f:
            line = line.split(";")[0].split()
            if not line or not line[0].startswith("X"):
                continue
            name, params = line[0], {}
            words = [w for w in line[1:] if "=" not in w]
            for w in line[1:]:
                if "=" in w:
                    key, value = w.split("=")
                    params[key] = float(value.rstrip("u").rstrip("p"))
            model = words[-1]
            devices[name] = dict(model=model, nets=words[:-1], **params)
    return devices


def um(value):
    return f"{round(value, 4):g}u"


# DEVICES

class Layout:
    def __init__(self):
        self.cell = gdstk.Cell("bias")
        self.drops = []      # (channel, side, net, x0, x1, y) M2 drop from a terminal to its track
        self.stubs = []      # (net, x0, x1, y, target) M4 stub from a cap plate to a track or rail
        self.rows = []

    def local(self, y0, up):
        return (lambda y: y0 + y) if up else (lambda y: y0 - y)

    def lrect(self, layer, x0, y0, x1, y1, f):
        rect(self.cell, layer, x0, f(y0), x1, f(y1))

    def lvia(self, n, x0, y0, x1, y1, f):
        via(self.cell, n, x0, f(y0), x1, f(y1))

    def mos(self, name, dev, x, row):
        kind, y0, up, rail, channel, side = row
        ng = FINGERS.get(name, int(dev["ng"]))
        finger = snap(dev["w"] / ng)
        pc = kit.pcell("nmos" if kind == "n" else "pmos", w=um(finger * ng), l=um(dev["l"]),
                       ng=str(ng))
        kit.place(self.cell, pc, x, y0, x_reflection=not up)
        f = self.local(y0, up)
        drain, gate, source, _ = dev["nets"]
        strips = sorted({(snap(b[0]), snap(b[2])) for b in kit.shapes(pc, METAL[1])})
        polys = sorted({(snap(b[0]), snap(b[2])) for b in kit.shapes(pc, GATPOLY)})
        width = strips[-1][1] + 0.07
        power = name in POWER

        # gate bar
        last = polys[-1]
        centre = (last[0] + last[1]) / 2
        for px0, px1 in polys:
            self.lrect(GATPOLY, x + px0, finger, x + px1, finger + BAR[1], f)
        self.lrect(GATPOLY, x + PAD[0], finger + BAR[0], x + max(last[1], centre + 0.15),
                   finger + BAR[1], f)
        for cx in [(PAD[0] + PAD[1]) / 2] + [(a + b) / 2 for a, b in polys]:
            self.lrect(CONT, x + cx - 0.08, finger + 0.32, x + cx + 0.08, finger + 0.48, f)
        self.lrect(METAL[1], x + PAD[0], finger + 0.32, x + centre + 0.13, finger + 0.48, f)
        self.lvia(1, x + PAD[0], finger + BAR[0], x + PAD[1], finger + BAR[1], f)
        self.drops.append((channel, side, gate, x + PAD[0], x + PAD[1], f(finger + BAR[0])))

        # drain bar and drop
        band = min(finger - 0.1, 1.5) if power else 0.3
        band = max(band, 0.3)
        top = finger if finger < 0.4 else finger - 0.05
        drains = strips[1::2]
        centres = [(sx0 + sx1) / 2 for sx0, sx1 in drains]
        for c in centres:
            self.lvia(1, x + c - 0.15, top - band, x + c + 0.15, top, f)
        self.lrect(METAL[2], x + centres[0] - 0.15, top - band, x + centres[-1] + 0.15, top, f)
        c, half = centres[len(centres) // 2], 0.15
        if power:
            c = (centres[0] + centres[-1]) / 2
            half = min(1.0, (centres[-1] - centres[0]) / 2 + 0.15)
        self.drops.append((channel, side, drain, x + c - half, x + c + half, f(top - band)))

        # source strips to the rail, or to a bus and a feed beside the device
        sources = strips[0::2]
        if source == rail:
            for sx0, sx1 in sources:
                self.lrect(METAL[1], x + sx0, RAIL[1], x + sx1, 0, f)
            right = x + max(width, centre + 0.15)
        else:
            feed = 1.0 if power else 0.3
            for sx0, sx1 in sources:
                self.lrect(METAL[1], x + sx0, BUS[1], x + sx1, 0, f)
            self.lrect(METAL[1], x + sources[0][0], BUS[0], x + width + 0.45 + feed, BUS[1], f)
            self.lvia(1, x + width + 0.45, BUS[0], x + width + 0.45 + feed, BUS[1], f)
            self.drops.append((channel, side, source, x + width + 0.45, x + width + 0.45 + feed,
                               f(BUS[0])))
            right = x + width + 0.45 + feed
        return right

    def resistor(self, dev, x, row):
        """A resistor lying along the row, both heads dropped to the channel."""
        kind, y0, up, rail, channel, side = row
        length = dev["l"]
        pc = kit.pcell(dev["model"], w=um(dev["w"]), l=um(length))
        kit.place(self.cell, pc, x + length + 0.61, y0 if up else y0 - dev["w"],
                  rotation=math.pi / 2)
        f = self.local(y0, up)
        heads = [(x + 0.18, x + 0.48), (x + length + 0.74, x + length + 1.04)]
        for net, (hx0, hx1) in zip(dev["nets"][:2], heads):
            self.lvia(1, hx0, 0.02, hx1, 0.48, f)
            self.drops.append((channel, side, net, hx0, hx1, f(0.02)))
        return x + length + 1.22

    def rail_resistor(self, dev, x, row):
        """A resistor standing across the row, one head on the rail."""
        kind, y0, up, rail, channel, side = row
        width, length = dev["w"], dev["l"]
        pc = kit.pcell(dev["model"], w=um(width), l=um(length))
        kit.place(self.cell, pc, x + 0.2, y0 + 0.61 if up else y0 - 0.61, x_reflection=not up)
        f = self.local(y0 + (0.61 if up else -0.61), up)
        net = [n for n in dev["nets"][:2] if n != rail][0]
        self.lrect(METAL[1], x + 0.22, RAIL[1] - 0.61, x + 0.2 + width - 0.02, -0.13, f)
        self.lvia(1, x + 0.22, length + 0.13, x + 0.2 + width - 0.02, length + 0.43, f)
        half = min(1.0, width / 2 - 0.02)
        c = x + 0.2 + width / 2
        self.drops.append((channel, side, net, c - half, c + half, f(length + 0.13)))
        return x + width + 0.4

    def caps(self, devices, x0, y0, rail_y):
        """Two lines of MIM caps over the rows, VSS plates joined and strapped to the VSS rails."""
        cell = self.cell
        size = {n: devices[n]["w"] for n in CAPS}
        line_b = y0
        line_a = y0 + max(size[n] for n in ("XCKD", "XCET", "XCEP", "XCKP")) + 3.2
        places = {}
        x = x0
        for n in ("XCM", "XCBA"):
            places[n] = (x, line_a, +1)
            x += size[n] + 1.8
        x = x0
        for n in ("XCKD", "XCET", "XCEP", "XCKP"):
            x += 1.2 if n == "XCKP" else 0  # its plate is GP, kept off the VSS plane
            places[n] = (x, line_b, -1)
            x += size[n] + 1.8

        # VSS plates bridged along each line
        for line in (("XCM", "XCBA"), ("XCKD", "XCET", "XCEP")):
            for a, b in zip(line, line[1:]):
                (xa, ya, _), (xb, _, _) = places[a], places[b]
                rect(cell, METAL[5], xa + size[a], ya - 0.6, xb, ya + min(size[a], size[b]) + 0.6)

        # VSS strap under both lines
        sx0, sx1 = x0 + 0.2, x0 + 2.2
        rect(cell, METAL[4], sx0, 0, sx1, rail_y[4] + 1.0)
        for r, net in enumerate(RAILS):
            if net == "VSS":
                kit.stack(cell, 2, 4, sx0, rail_y[r], sx1, rail_y[r] + 1.0)
        for n in ("XCM", "XCKD"):
            cx, cy, _ = places[n]
            via(cell, 4, sx0, cy, sx1, cy + size[n])

        # top plates out to Metal5 islands, then Metal4 stubs
        for n, (cx, cy, side) in places.items():
            s = size[n]
            kit.place(cell, kit.pcell("cmim", w=um(s), l=um(s)), cx, cy)
            top = devices[n]["nets"][0]
            mid = snap(cx + s / 2 + (1.5 if n == "XCKP" else 0))
            # the kit draws the top plate inset on larger caps, so cover the whole MIM
            if side > 0:
                iy0 = cy + s + 0.6 + 0.8
                iy1 = iy0 + 1.4
                rect(cell, METAL[6], cx - 0.02, cy - 0.02, cx + s + 0.02, iy1 + 0.1)
            else:
                iy1 = cy - 0.6 - 0.8
                iy0 = iy1 - 1.4
                rect(cell, METAL[6], cx - 0.02, iy0 - 0.1, cx + s + 0.02, cy + s + 0.02)
            via(cell, 5, mid - 1.0, iy0, mid + 1.0, iy1)
            via(cell, 4, mid - 0.3, iy0, mid + 0.3, iy1)
            self.stubs.append((top, mid - 0.3, mid + 0.3, (iy0 + iy1) / 2, CAP_TARGET[top]))
        cx, cy, _ = places["XCKP"]
        mid = snap(cx + size["XCKP"] / 2 - 1.5)
        via(cell, 4, mid - 0.3, cy, mid + 0.3, cy + 2.0)
        self.stubs.append(("GP", mid - 0.3, mid + 0.3, cy + 1.0, CAP_TARGET["GP"]))


def height(name, dev):
    """Height of a device above the row's active edge."""
    if dev["model"].startswith("sg13"):
        ng = FINGERS.get(name, int(dev["ng"]))
        return snap(dev["w"] / ng)
    return 0.5


def draw(labels=True):
    devices = read_netlist()
    placed = [d for _, names in ROWS for d in names]
    assert sorted(placed + [n for n in devices if devices[n]["model"] == "cap_cmim"]) == sorted(devices)
    lay = Layout()
    cell = lay.cell

    # ROW HEIGHTS AND CHANNELS
    tall = []
    for kind, names in ROWS:
        h = max(height(n, devices[n]) for n in names)
        for n in RAIL_RESISTORS:
            if n in names:
                h = max(h, devices[n]["l"] + 1.1)
        tall.append(h)

    # channel nets: which rows drop to each channel, to order tracks before the rows are placed
    def row_nets(names, rail):
        nets = set()
        for n in names:
            d = devices[n]
            if d["model"].startswith("sg13"):
                nets.update(d["nets"][:2])
                if d["nets"][2] != rail:
                    nets.add(d["nets"][2])
            elif n in RAIL_RESISTORS:
                nets.update(m for m in d["nets"][:2] if m != rail)
            else:
                nets.update(d["nets"][:2])
        return nets

    rail_of = [RAILS[(i + 1) // 2] for i in range(len(ROWS))]
    channels = []
    for c in range(len(ROWS) // 2):
        below = row_nets(ROWS[2 * c][1], rail_of[2 * c])
        above = row_nets(ROWS[2 * c + 1][1], rail_of[2 * c + 1])
        order = (sorted(below - above) + shared_order(c, below & above) + sorted(above - below))
        channels.append(order)

    # vertical stacking
    y = -RAIL[0]
    row_y, track_y = [], []
    for c in range(len(channels)):
        up_y = y
        bottom = up_y + tall[2 * c] + BAR[1] + 0.35
        ys = {}
        for net in channels[c]:
            w = track_width(net)
            ys[net] = (bottom, bottom + w)
            bottom += w + TRACK_SPACE
        top = bottom - TRACK_SPACE + 0.35
        down_y = top + tall[2 * c + 1] + BAR[1]
        row_y += [up_y, down_y]
        track_y.append(ys)
        y = down_y + (RAIL[1] - RAIL[0]) + 2 * (-RAIL[1])
    rail_y = [row_y[0] + RAIL[0]] + [row_y[2 * c + 1] - RAIL[1] for c in range(len(channels))]

    # VERTICAL ASSIGNMENT
    verticals = {}   # net -> (x0, x1)
    x = 1.0
    for net in PORTS:
        w = 4.0 if net in ("VDD", "VSS") else 1.0
        verticals[net] = (x, x + w)
        x += w + 1.0
    spine_x = x

    # ROWS
    row_x0 = 2.0
    ends = []
    for i, (kind, names) in enumerate(ROWS):
        up = i % 2 == 0
        row = (kind, row_y[i], up, rail_of[i], i // 2, "below" if up else "above")
        lay.rows.append(row)
        x = row_x0
        for n in names:
            d = devices[n]
            if d["model"].startswith("sg13"):
                x = lay.mos(n, d, x - PAD[0], row) + GAP
            elif n in RAIL_RESISTORS:
                if n == RAIL_RESISTORS[0]:
                    well_end = x + 1.0
                    x += 2.5
                x = lay.rail_resistor(d, x, row) + GAP
            else:
                x = lay.resistor(d, x, row) + GAP
        ends.append(x)
    width = snap(max(ends) + 1.0)

    # CHANNEL NETS WITH VERTICALS
    seen = {}
    for c, order in enumerate(channels):
        for net in order:
            seen.setdefault(net, []).append(c)
    x = spine_x
    for net in sorted(seen):
        if net not in verticals and len(seen[net]) > 1:
            verticals[net] = (x, x + 0.4)
            x += 1.0
    caps_x = snap(x + 3.0)

    # RAILS, TAPS AND WELLS
    for r, net in enumerate(RAILS):
        ry = rail_y[r]
        via(cell, 1, 0, ry, width, ry + 1.0)
        if net == "VSS":
            kit.place(cell, kit.pcell("ptap1", w=um(width - 1.0), l="0.5u"), 0.5, ry + 0.25)
        elif net == "VDD":
            kit.place(cell, kit.pcell("ntap1", w=um(width - 1.0), l="1u"), 0.5, ry)
    for i, (kind, names) in enumerate(ROWS):
        _, y0, up, rail, _, _ = lay.rows[i]
        if kind != "p":
            continue
        f = lay.local(y0, up)
        if rail == "VDD":
            lay.lrect(NWELL, 0.2, RAIL[0] - 0.3, width - 0.2, tall[i] + 0.31, f)
        else:
            x0, x1 = row_x0 - 0.5, well_end
            lay.lrect(NWELL, x0, RAIL[0] - 0.3, x1, tall[i] + 0.31, f)
            kit.place(cell, kit.pcell("ntap1", w=um(x1 - x0 - 1.0), l="1u"), x0 + 0.5,
                      f(RAIL[0]) if up else f(RAIL[1]))

    # CAPS
    top_y = rail_y[-1] + 1.0 + 1.5
    lay.caps(devices, caps_x, rail_y[1], rail_y)

    # TRACKS, DROPS AND VERTICALS
    spans, landings = {}, {}
    for c, side, net, x0, x1, y in lay.drops:
        ty0, ty1 = track_y[c][net]
        if side == "below":
            rect(cell, METAL[2], x0, y, x1, ty1)
        else:
            rect(cell, METAL[2], x0, ty0, x1, y)
        landings.setdefault((c, net), []).append((x0, x1))
        spans.setdefault((c, net), []).extend([x0, x1])
    for (c, net), boxes in landings.items():
        ty0, ty1 = track_y[c][net]
        for x0, x1 in merged(boxes):
            via(cell, 2, x0, ty0, x1, ty1)
    for net, x0, x1, y, target in lay.stubs:
        if target == "rail":
            ry = rail_y[-1]
            rect(cell, METAL[4], x0, y, x1, ry + 1.0)
            kit.stack(cell, 2, 4, x0, ry, x1, ry + 1.0)
            continue
        ty0, ty1 = track_y[target][net]
        rect(cell, METAL[4], x0, min(y, ty0), x1, max(y, ty1))
        via(cell, 3, x0, ty0, x1, ty1)
        spans[(target, net)].extend([x0, x1])
    for net, (x0, x1) in verticals.items():
        if net in ("VDD", "VSS"):
            low = 0.0
            for r, rnet in enumerate(RAILS):
                if rnet == net:
                    kit.stack(cell, 2, 4, x0, rail_y[r], x1, rail_y[r] + 1.0)
        else:
            low = min(track_y[c][net][0] for c in seen[net])
        high = top_y if net in PORTS else max(track_y[c][net][1] for c in seen[net])
        rect(cell, METAL[4], x0, low, x1, high)
        for c in seen.get(net, []):
            ty0, ty1 = track_y[c][net]
            via(cell, 3, x0, ty0, x1, ty1)
            spans[(c, net)].extend([x0, x1])
    for (c, net), xs in spans.items():
        ty0, ty1 = track_y[c][net]
        rect(cell, METAL[3], min(xs), ty0, max(xs), ty1)
    check_drops(lay.drops, track_y)

    # PORTS
    ports = {}
    for net in PORTS:
        x0, x1 = verticals[net]
        box = (x0, top_y - 1.2, x1, top_y)
        via(cell, 3, *box)
        if labels:
            kit.label(cell, 3, *box, net)
        ports[net] = [(3, *box)]
    return cell, ports


def merged(boxes):
    """Landings of one net closer than a via space, joined into one."""
    out = []
    for x0, x1 in sorted(boxes):
        if out and x0 < out[-1][1] + 0.3:
            out[-1] = (out[-1][0], max(out[-1][1], x1))
        else:
            out.append((x0, x1))
    return out


def check_drops(drops, track_y):
    """Drops from both rows of a channel must not cross on their way to the shared tracks."""
    for a in drops:
        for b in drops:
            if a[0] != b[0] or a[1] != "below" or b[1] != "above" or a[2] == b[2]:
                continue
            if track_y[b[0]][b[2]][0] > track_y[a[0]][a[2]][1]:
                continue
            if a[3] < b[4] + 0.21 and b[3] < a[4] + 0.21:
                raise ValueError(f"channel {a[0]}: drops {a[2]} and {b[2]} cross at x {a[3]:.2f}")


def track_width(net):
    return 1.0 if net in WIDE_NETS else 0.3


def shared_order(c, shared):
    lead = [n for n in SHARED_LEAD.get(c, []) if n in shared]
    return lead + sorted(shared - set(lead))


if __name__ == "__main__":
    top, _ = draw()
    kit.write(top, OUT)
