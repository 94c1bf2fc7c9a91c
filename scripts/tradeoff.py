#!/usr/bin/env python3
"""Band-section length against band ratio, tank Q, core current and a Leeson estimate.

Reads the port bench figures of each corner (build/port/CORNER.log, written by `make port`),
simulates one band-section cell per length and corner, and writes tables/tradeoff.csv.
"""
import csv
import math
import re
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tables  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PORT_LOGS = ROOT / "build" / "port"
OUTPUT = ROOT / "tables" / "tradeoff.csv"

LENGTHS = (0.25, 0.30, 0.35, 0.45)       # um, band section
BAND_FINGERS = (32, 64, 128)             # per port, 4-finger cells of 1 um fingers
DESIGN_FINGERS = 32
BLOCK_FACTOR = 10.0
FREQ_TP = 32e9                           # port bench frequencies
FREQ_PP = 40e9
PORT_EXTRA = 9e-15                       # clover winding and port lead, outside the tri_core
CLOVER_Q = 12.0
TAIL_MA = 5.4
BUFFER_MA = 5.7
BIAS_MA = 1.0
AMPLITUDE = 0.3                          # V peak at a port
NOISE_FACTOR = 4.0                       # assumed core noise factor for the estimate
OFFSET = 10e6
BOLTZMANN = 1.380649e-23
CORNER_ORDER = ("tt", "slow_cold", "fast_hot")


# PORT BENCH FIGURES

def port_figures(corner):
    path = PORT_LOGS / f"{corner}.log"
    if not path.is_file():
        raise tables.SimulationError(f"no port bench log {path}; run `make port` first")
    figures = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$", line)
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise tables.SimulationError(f"{path}: {line.strip()}")
            figures[match.group(1)] = value
    needed = [f"{mode}_v{tune}_{name}" for mode in ("tp", "pp") for tune in (0, 500)
              for name in ("c_cores", "g_cores", "c_wiring", "c_varactor", "g_varactor", "c_band", "q_band")]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise tables.SimulationError(f"{path}: missing {', '.join(missing)}")
    return figures


# BAND-SECTION CELL

def band_cell_deck(corner, length):
    setup = tables.CORNERS[corner]
    lines = tables.deck_head("band section cell", corner, [("cornerMOSlv.lib", "mos")])
    lines += [f"vnw nw 0 {setup['vdd']}", f"vinv sinv 0 {setup['vdd']}", "vdep sdep 0 0",
              "vgi gi 0 dc 0 ac 1", "vgd gd 0 dc 0 ac 1",
              tables.pmos_instance("xi", "sinv", "gi", "sinv", "nw", length, 1.0, 4),
              tables.pmos_instance("xd", "sdep", "gd", "sdep", "nw", length, 1.0, 4),
              ".control", "set num_threads=1",
              f"ac lin 9 {FREQ_TP:g} {FREQ_PP:g}",
              "let yi = -i(vgi)", "let yd = -i(vgd)",
              "let ci = imag(yi[0]) / (2 * pi * frequency[0])", "let qi = imag(yi[0]) / real(yi[0])",
              "let cd = imag(yd[8]) / (2 * pi * frequency[8])", "let qd = imag(yd[8]) / real(yd[8])",
              "echo ROW $&ci $&qi $&cd $&qd", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def band_cells():
    keys = [(corner, length) for corner in CORNER_ORDER for length in LENGTHS]
    jobs = [(f"band_{corner}_{length:.2f}", band_cell_deck(corner, length)) for corner, length in keys]
    cells = {}
    for key, rows in zip(keys, tables.run_all(jobs)):
        c_inv, q_inv, c_dep, q_dep = rows[0]
        cells[key] = dict(c_inv=c_inv, q_inv=q_inv, c_dep=c_dep, q_dep=q_dep)
    return cells


# PORT MODEL

def series(first, second):
    return first * second / (first + second)


def band_section(cell, fingers, block):
    """Capacitance and conductance of the band section through its block, per mode."""
    out = {}
    for mode, c_key, q_key, freq in (("tp", "c_inv", "q_inv", FREQ_TP), ("pp", "c_dep", "q_dep", FREQ_PP)):
        c_section = cell[c_key] * fingers / 4
        out[mode] = (series(c_section, block), 2 * math.pi * freq * c_section / cell[q_key])
    return out


def evaluate(port, cells, corner, length, fingers):
    """Port capacitance, loss and frequency figures for one band section."""
    design_cell = cells[(corner, 0.25)]
    design_block = BLOCK_FACTOR * cells[("tt", 0.25)]["c_inv"] * DESIGN_FINGERS / 4
    block = BLOCK_FACTOR * cells[("tt", length)]["c_inv"] * fingers / 4
    old = band_section(design_cell, DESIGN_FINGERS, design_block)
    new = band_section(cells[(corner, length)], fingers, block)
    result = {}
    for mode, tune, freq in (("tp", 0, FREQ_TP), ("pp", 500, FREQ_PP)):
        key = f"{mode}_v{tune}_"
        fixed = (port[key + "c_cores"] + port[key + "c_wiring"]) * 1e-15 + PORT_EXTRA
        bank = port[key + "c_varactor"] * 1e-15 - old[mode][0] + new[mode][0]
        loss_bank = port[key + "g_varactor"] * 1e-3 - old[mode][1] + new[mode][1]
        total = fixed + bank
        result[mode] = dict(c=total, fixed=fixed, loss_bank=loss_bank,
                            core=-port[key + "g_cores"] * 1e-3, freq=freq)
    ratio = result["tp"]["c"] / result["pp"]["c"]
    overlap = 100 * (1 - 1.5 * math.sqrt(1 / ratio))
    return result, ratio, overlap


def tank(mode_figures, inductance):
    """Tank Q and the loss the core must beat, at the port's resonance."""
    omega = 1 / math.sqrt(inductance * mode_figures["c"])
    loss_clover = 1 / (CLOVER_Q * omega * inductance)
    loss = mode_figures["loss_bank"] + loss_clover
    return omega / (2 * math.pi), omega * mode_figures["c"] / loss, loss


def leeson(f0, q, loss, order):
    power = 0.5 * AMPLITUDE ** 2 * loss
    phase = 2 * NOISE_FACTOR * BOLTZMANN * 300 / power * (f0 / (2 * q * OFFSET)) ** 2
    return 10 * math.log10(phase) + 20 * math.log10(order)


def main():
    try:
        ports = {corner: port_figures(corner) for corner in CORNER_ORDER}
        tables.BUILD.mkdir(parents=True, exist_ok=True)
        shutil.copy(tables.NGSPICE_DIR / ".spiceinit", tables.BUILD / ".spiceinit")
        cells = band_cells()
    except (tables.SimulationError, OSError) as error:
        print(f"tradeoff: {error}", file=sys.stderr)
        return 1

    # clover set so that the tt push-push bottom of the present design sits at 77 GHz
    pp_top_c = ports["tt"]["pp_v0_c_varactor"] * 1e-15 + (ports["tt"]["pp_v0_c_cores"]
                                                         + ports["tt"]["pp_v0_c_wiring"]) * 1e-15 + PORT_EXTRA
    inductance = 1 / ((2 * math.pi * 77e9 / 2) ** 2 * pp_top_c)

    rows = []
    for length in LENGTHS:
        for fingers in BAND_FINGERS:
            row = dict(l_um=length, band_fingers=fingers)
            for corner in CORNER_ORDER:
                result, ratio, overlap = evaluate(ports[corner], cells, corner, length, fingers)
                row[f"ratio_{corner}"] = ratio
                row[f"overlap_{corner}_pct"] = overlap
                if corner in ("tt", "slow_cold"):
                    f0, q, loss = tank(result["tp"], inductance)
                    margin = result["tp"]["core"] / loss
                    row[f"q_tp_{corner}"] = q
                    row[f"margin_tp_{corner}"] = margin
                    if corner == "slow_cold":
                        tail = TAIL_MA * max(1.0, 2.0 / margin)
                        row["tail_ma_for_2x"] = tail
                        row["pdc_tp_mw"] = tables.CORNERS["tt"]["vdd"] * (6 * tail + BUFFER_MA + BIAS_MA)
                    else:
                        row["pn_tp_dbc"] = leeson(f0, q, loss, 3)
                        f0_pp, q_pp, loss_pp = tank(result["pp"], inductance)
                        row["pn_pp_dbc"] = leeson(f0_pp, q_pp, loss_pp, 2)
            rows.append(row)

    columns = list(rows[0])
    with open(OUTPUT, "w", newline="") as handle:
        handle.write("# generated by scripts/tradeoff.py from the port bench logs, do not edit\n")
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([f"{row[key]:.4g}" if isinstance(row[key], float) else row[key] for key in columns])
    print(f"tradeoff: clover {inductance * 1e12:.1f} pH per port, written to {OUTPUT}")
    for row in rows:
        print("  ".join(f"{key}={row[key]:.3g}" if isinstance(row[key], float) else f"{key}={row[key]}"
                        for key in columns))
    return 0


if __name__ == "__main__":
    sys.exit(main())
