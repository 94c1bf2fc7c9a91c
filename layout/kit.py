"""SG13G2 layers, rules and the kit's devices for the tri_core layout scripts.

Devices come from the kit: MOSFETs, resistors and MIM capacitors from its PCells (pcell_gen.py
under KLayout's Python, one PCell a process, kept in build/pcells), the npn13G2 from the kit's
cell in sg13g2_pr.gds. Units are um.
"""
import hashlib
import json
import os
import subprocess

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PR_GDS = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")
CACHE = os.path.join(ROOT, "build", "pcells")

# (layer, datatype)
ACTIV, GATPOLY, CONT, NSD, PSD, NWELL = (1, 0), (5, 0), (6, 0), (7, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2), 6: (126, 2), 7: (134, 2)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}  # via n joins metal n, n+1
MIM, VMIM = (36, 0), (129, 0)

# min width and space of each metal (6 = TopMetal1, 7 = TopMetal2)
WIDTH = {1: 0.16, 2: 0.2, 3: 0.2, 4: 0.2, 5: 0.2, 6: 1.64, 7: 2.0}
SPACE = {1: 0.18, 2: 0.21, 3: 0.21, 4: 0.21, 5: 0.21, 6: 1.64, 7: 2.0}
# via n: size, space in arrays, enclosure by metal n (all round, and on two opposite sides),
# enclosure by metal n+1 (all round, and on two opposite sides)
VIA_RULE = {
    1: (0.19, 0.29, 0.01, 0.05, 0.005, 0.05),
    2: (0.19, 0.29, 0.005, 0.05, 0.005, 0.05),
    3: (0.19, 0.29, 0.005, 0.05, 0.005, 0.05),
    4: (0.19, 0.29, 0.005, 0.05, 0.005, 0.05),
    5: (0.42, 0.42, 0.1, 0.1, 0.42, 0.42),
    6: (0.9, 1.06, 0.5, 0.5, 0.5, 0.5),
}
GRID = 0.005


def snap(v):
    return round(v / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def via(cell, n, x0, y0, x1, y1):
    """An array of via n filling the box, with metal n and n+1 drawn over the box.

    The box must hold at least one via with its enclosures; vias are centred in it.
    """
    size, space, enc_lo, end_lo, enc_hi, end_hi = VIA_RULE[n]
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    rect(cell, METAL[n], x0, y0, x1, y1)
    rect(cell, METAL[n + 1], x0, y0, x1, y1)
    enc = max(end_lo, end_hi)
    pitch = size + space
    # a box that just fits one via must not lose it to rounding
    nx = int((x1 - x0 - 2 * enc - size + 1e-6) // pitch) + 1
    ny = int((y1 - y0 - 2 * enc - size + 1e-6) // pitch) + 1
    if nx < 1 or ny < 1:
        raise ValueError(f"via{n}: box {x1 - x0:.3f} x {y1 - y0:.3f} holds no via")
    sx = x0 + (x1 - x0 - (nx - 1) * pitch - size) / 2
    sy = y0 + (y1 - y0 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            xa, ya = snap(sx + i * pitch), snap(sy + j * pitch)
            rect(cell, VIA[n], xa, ya, xa + size, ya + size)


def stack(cell, lo, hi, x0, y0, x1, y1):
    """Vias from metal lo up to metal hi over one box (metal 6 and 7 are the top metals)."""
    for n in range(lo, hi):
        via(cell, n, x0, y0, x1, y1)


def label(cell, n, x0, y0, x1, y1, text):
    """A port: metal n and its pin shape over the box, and its text at the centre."""
    rect(cell, METAL[n], x0, y0, x1, y1)
    rect(cell, PIN[n], x0, y0, x1, y1)
    cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                         layer=PIN[n][0], texttype=PIN[n][1]))


_cells = {}


def pcell(name, **params):
    """The kit's PCell NAME with PARAMS (strings such as '2u'), as a gdstk cell."""
    params = {k: str(v) for k, v in sorted(params.items())}
    # the generator is part of the key, so a changed generator never reuses an old cell
    generator = open(os.path.join(ROOT, "layout", "pcell_gen.py"), "rb").read()
    key = hashlib.sha1(json.dumps([name, params]).encode() + generator).hexdigest()[:10]
    cellname = f"{name}_{key}"
    if cellname in _cells:
        return _cells[cellname]
    os.makedirs(CACHE, exist_ok=True)
    path = os.path.join(CACHE, cellname + ".gds")
    if not os.path.exists(path):
        tmp = f"{path}.{os.getpid()}.gds"
        python = os.environ.get("PYTHON_EXE")
        if not python:
            raise RuntimeError("PYTHON_EXE (KLayout's Python) is not set")
        subprocess.run([python, os.path.join(ROOT, "layout", "pcell_gen.py"), name,
                        json.dumps(params), cellname, tmp], check=True,
                       env=dict(os.environ, PDK_ROOT=PDK_ROOT))
        os.replace(tmp, path)
    lib = gdstk.read_gds(path)
    cell = [c for c in lib.cells if c.name == cellname][0]
    _cells[cellname] = cell
    return cell


def npn13g2():
    """The kit's npn13G2 (Nx=1) cell from sg13g2_pr.gds, flattened, with its texts.

    The DRC deck recognises the device by its texts on TEXT (63/0), the npn13G2 name and the E over
    the emitter; without them it flags the contact bars (CntB.h1) and nSD:block (nSDB.e).
    Emitter on Metal2 over (-0.925, -0.785)-(0.925, 0.77); collector on the Metal1 strip
    (-0.925, 1.01)-(0.925, 1.25); base on the Metal1 strip (-0.975, -1.26)-(0.975, -1.02).
    """
    if "npn13G2" in _cells:
        return _cells["npn13G2"]
    lib = gdstk.read_gds(PR_GDS)
    src = [c for c in lib.cells if c.name == "npn13G2"][0]
    flat = src.copy("npn13G2_kit").flatten()
    cell = gdstk.Cell("npn13G2_kit")
    for polygon in flat.polygons:
        cell.add(polygon.copy())
    for text in flat.labels:
        if (text.layer, text.texttype) == (63, 0) and text.text in ("npn13G2", "E"):
            cell.add(text.copy())
    _cells["npn13G2"] = cell
    return cell


def bbox(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x0, y0, x1, y1


def shapes(cell, layer):
    """Bounding boxes of the polygons of CELL on LAYER, in the cell's own frame."""
    out = []
    for p in cell.get_polygons(depth=None, layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = p.bounding_box()
        out.append((x0, y0, x1, y1))
    return sorted(out)


def place(top, cell, x, y, rotation=0.0, x_reflection=False):
    """Place CELL with its origin at (x, y); returns the reference."""
    ref = gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation, x_reflection=x_reflection)
    top.add(ref)
    return ref


def write(top, path):
    """Write TOP and every cell below it to PATH."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(top, *top.dependencies(True))
    os.makedirs(os.path.dirname(path), exist_ok=True)
    lib.write_gds(path)
