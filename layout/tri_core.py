"""Draw the tri_core: three core and varactor slices over a bus channel and the bias block."""
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bias  # noqa: E402
import core  # noqa: E402
import kit  # noqa: E402
import varactor  # noqa: E402

OUT = os.path.join(kit.ROOT, "build", "gds", "tri_core.gds")

# slice i: varactor at port P(i+1), core across P(i+1) and P(i+2)
SLICES = (
    {"core": {"PA": "P1", "PB": "P2", "BIAS": "BIAS_A", "TAIL": "TAIL_A", "HOLD": "EA"}, "port": "P1"},
    {"core": {"PA": "P2", "PB": "P3", "BIAS": "BIAS_BC", "TAIL": "TAIL_BC", "HOLD": "HOLD"}, "port": "P2"},
    {"core": {"PA": "P3", "PB": "P1", "BIAS": "BIAS_BC", "TAIL": "TAIL_BC", "HOLD": "HOLD"}, "port": "P3"},
)
VARACTOR_NETS = {"VTUNE": "VTUNE", "VBAND": "VBAND", "VT_TP": "VT_TP", "VT_PP": "VT_PP",
                 "VDD": "VDD", "VSS": "VSS"}

# BUS CHANNEL
# Metal4 buses, one a net, top to bottom; supplies wide
BUSES = (("VSS", 8.0), ("VDD", 6.0), ("VTUNE", 2.0), ("VBAND", 2.0), ("VT_TP", 2.0), ("VT_PP", 2.0),
         ("BIAS_A", 2.0), ("BIAS_BC", 2.0), ("TAIL_A", 2.0), ("TAIL_BC", 2.0), ("HOLD", 2.0),
         ("EA", 2.0))
BUS_SPACE = 1.0
CHANNEL_MARGIN = 3.0       # clear of the blocks above and below the buses
SLICE_GAP = 12.0           # between a core and the next varactor
BLOCK_GAP = 8.0            # between the varactor and its core
STRAP = 2.0                # TopMetal2 port strap at its least width, since it is tank capacitance


def draw():
    top = gdstk.Cell("tri_core")
    core_cell, core_ports = core.draw(labels=False)
    var_cell, var_ports = varactor.draw(labels=False)
    bias_cell, bias_ports = bias.draw(labels=False)
    cx0, cy0, cx1, cy1 = kit.bbox(core_cell)
    vx0, vy0, vx1, vy1 = kit.bbox(var_cell)
    bx0, by0, bx1, by1 = kit.bbox(bias_cell)

    # FLOORPLAN
    # bias block at the bottom, the channel over it, the slices over the channel
    bus_height = sum(width for _, width in BUSES) + BUS_SPACE * (len(BUSES) - 1)
    channel = bus_height + 2 * CHANNEL_MARGIN
    slice_width = vx1 + BLOCK_GAP + cx1
    row_width = 3 * slice_width + 2 * SLICE_GAP
    slice_y = by1 + channel
    bias_x = kit.snap((row_width - bx1) / 2)
    kit.place(top, bias_cell, bias_x, 0)

    bus_y = {}
    y = slice_y - CHANNEL_MARGIN
    for net, width in BUSES:
        bus_y[net] = (y - width, y)
        kit.rect(top, kit.METAL[4], 0, y - width, row_width, y)
        y -= width + BUS_SPACE

    # SLICES
    for index, slice_nets in enumerate(SLICES):
        x = index * (slice_width + SLICE_GAP)
        kit.place(top, var_cell, x, slice_y)
        core_x = x + vx1 + BLOCK_GAP
        kit.place(top, core_cell, core_x, slice_y)

        # supplies and bias lines: Metal3 pins down to Metal5 stubs onto the buses
        for port, net in VARACTOR_NETS.items():
            for box in var_ports[port]:
                drop(top, box, x, slice_y, bus_y[net])
        for port in ("BIAS", "TAIL", "HOLD", "VSS"):
            net = slice_nets["core"].get(port, port)
            for box in core_ports[port]:
                drop(top, box, core_x, slice_y, bus_y[net])

        # ports: the varactor and the core's PA on one TopMetal2 strap, PB a piece of its own
        port = slice_nets["port"]
        var_p = shift(var_ports["P"][0], x, slice_y)
        core_pa = shift(core_ports["PA"][0], core_x, slice_y)
        core_pb = shift(core_ports["PB"][0], core_x, slice_y)
        strap_y0 = max(var_p[4], core_pa[4])
        strap_y1 = strap_y0 + STRAP
        kit.rect(top, kit.METAL[7], var_p[1], var_p[4], var_p[3], strap_y1)
        kit.rect(top, kit.METAL[7], core_pa[1], core_pa[4], core_pa[3], strap_y1)
        kit.rect(top, kit.METAL[7], var_p[1], strap_y0, core_pa[3], strap_y1)
        kit.label(top, 7, var_p[1], strap_y0, core_pa[3], strap_y1, port)
        kit.rect(top, kit.METAL[7], core_pb[1], core_pb[4], core_pb[3], strap_y1)
        kit.label(top, 7, core_pb[1], strap_y0, core_pb[3], strap_y1, slice_nets["core"]["PB"])

    # BIAS BLOCK
    # its pins go up on Metal3 to their buses; IREF, MODE and BUFB are ports of the tri_core
    for port, boxes in bias_ports.items():
        for box in boxes:
            m, x0, y0, x1, y1 = shift(box, bias_x, 0)
            if port in bus_y:
                ya, yb = bus_y[port]
                kit.rect(top, kit.METAL[3], x0, y1, x1, yb)
                kit.via(top, 3, x0, ya, x1, yb)
            else:
                kit.label(top, 3, x0, y1 - 1.0, x1, y1, port)

    # TOP-LEVEL PORTS ON THE BUSES
    for net in ("VTUNE", "VDD", "VSS"):
        ya, yb = bus_y[net]
        kit.label(top, 4, 0, ya, 4.0, yb, net)
    return top


def shift(box, dx, dy):
    m, x0, y0, x1, y1 = box
    return m, x0 + dx, y0 + dy, x1 + dx, y1 + dy


def drop(top, box, dx, dy, bus):
    """A block's Metal3 pin at its bottom edge, down to its bus on a Metal5 stub.

    The via stack sits in the channel margin, clear of the block's own wiring and of the top bus.
    """
    m, x0, y0, x1, y1 = shift(box, dx, dy)
    assert m == 3, "slice pins are on Metal3"
    ya, yb = bus
    kit.rect(top, kit.METAL[3], x0, dy - CHANNEL_MARGIN + 0.4, x1, y1)
    kit.stack(top, 3, 5, x0, dy - CHANNEL_MARGIN + 0.4, x1, dy - 0.4)
    kit.rect(top, kit.METAL[5], x0, ya, x1, dy - 0.4)
    kit.via(top, 4, x0, ya, x1, yb)


if __name__ == "__main__":
    kit.write(draw(), OUT)
    print(f"wrote {OUT}")
