#!/usr/bin/env python3
"""Loop gain of every feedback loop in the bias block, in both modes."""
import os
import re
import subprocess
import sys

import numpy as np

# LOOPS
# name, instance, terminal position after the instance name, the net it breaks from the driver,
# and the modes in which the loop is closed (HOLD is off in triple-push)
LOOPS = [
    ("tail", "XMRA", 2, "TAIL_A", ("tp", "pp")),
    ("hold", "XPH2", 2, "XH", ("pp",)),
    ("vt_tp", "XNBT", 2, "VT_TP", ("tp", "pp")),
    ("vt_pp", "XNBP", 2, "VT_PP", ("tp", "pp")),
]

MODES = {"tp": 1, "pp": 0}

DECK = """\
Loop gain {loop} {mode}
.include {header}
.include {netlist}
.include {root}/cells/core.sp
.include {root}/cells/varactor.sp
.include {root}/cells/tri_core.sp
.include {root}/passives/clover.sp

.param vac=1 iac=0

VDD vdd 0 {{vdd}}
VM vm 0 {level}
RM vm mode 1k
VT vt 0 0.25
RT vt vtune 50
II iref 0 100u
RI iref 0 1meg
CI iref 0 1p
XT p1 p2 p3 vtune mode iref bufb vdd 0 tri_core
XL p1 p2 p3 cn vdd clover

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1e3 1e11
wrdata voltage.txt v(xt.xbias.loopy)
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1e3 1e11
wrdata current.txt i(v.xt.xbias.vloop)
.endc
.end
"""


class LoopError(Exception):
    pass


def patch(netlist, instance, position, net):
    """Split net at one terminal of instance and put the probe sources across the split."""
    lines = netlist.splitlines()
    inside, hits = False, 0
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() == "bias":
            inside = True
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0].upper() == instance.upper():
            if words[position].upper() != net.upper():
                raise LoopError(f"{instance} terminal {position} is {words[position]}, not {net}")
            words[position] = "LOOPY"
            lines[index] = " ".join(words)
            lines.insert(index + 1, f"VLOOP {net} LOOPY dc 0 ac {{vac}}")
            lines.insert(index + 2, f"ILOOP 0 LOOPY dc 0 ac {{iac}}")
            hits += 1
            break
    if hits != 1:
        raise LoopError(f"instance {instance} not found in the bias block")
    return "\n".join(lines) + "\n"


def read_complex(path, columns):
    """wrdata of complex vectors: frequency, then real and imaginary parts of each vector."""
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 1 + 2 * columns or len(data) < 10:
        raise LoopError(f"{path}: unexpected shape {data.shape}")
    freq = data[:, 0]
    values = [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(columns)]
    return freq, values


def return_ratio(v_driver, v_load, i_forward):
    """Middlebrook's combination of voltage and current injection into one return ratio."""
    t_voltage = -v_driver / v_load
    t_current = -i_forward / (i_forward + 1.0)
    return (t_voltage * t_current - 1.0) / (t_voltage + t_current + 2.0)


def margins(freq, ratio):
    """Phase margin at each unity-gain crossing, worst first, and the crossing frequencies."""
    if np.all(np.abs(ratio) < 1.0):
        return []
    if ratio[0].real <= 0:
        raise LoopError(f"return ratio {ratio[0]:.3g} at {freq[0]:.3g} Hz: not negative feedback")
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    magnitude = np.abs(ratio)
    found = []
    for k in np.nonzero((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))[0]:
        share = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
        crossing = freq[k] * (freq[k + 1] / freq[k]) ** share
        found.append((180.0 + phase[k] + share * (phase[k + 1] - phase[k]), crossing))
    return sorted(found)


def run(root, folder, loop, mode):
    name, instance, position, net, _modes = loop
    cells = open(os.environ["SIGNOFF_NETLIST"]).read()
    run_dir = os.path.join(folder, f"{name}_{mode}")
    os.makedirs(run_dir, exist_ok=True)
    with open(os.path.join(run_dir, "cells.spice"), "w") as out:
        out.write(patch(cells, instance, position, net))
    deck = DECK.format(loop=name, mode=mode, header=os.environ["SIGNOFF_HEADER"], netlist="cells.spice",
                       root=root, level=f"{{{MODES[mode]}*vdd}}")
    with open(os.path.join(run_dir, "loop.sp"), "w") as out:
        out.write(deck)
    result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=run_dir, capture_output=True, text=True)
    with open(os.path.join(run_dir, "loop.log"), "w") as out:
        out.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted|doAnalyses", result.stdout + result.stderr, re.M):
        raise LoopError(f"{name} {mode}: ngspice failed, see {run_dir}/loop.log")
    # the probe holds the driver side exactly 1 V above the load side in the voltage run
    freq, (v_load,) = read_complex(os.path.join(run_dir, "voltage.txt"), 1)
    v_driver = v_load + 1.0
    freq_i, (i_forward,) = read_complex(os.path.join(run_dir, "current.txt"), 1)
    if len(freq) != len(freq_i) or not np.allclose(freq, freq_i):
        raise LoopError(f"{name} {mode}: the two injections have different frequency grids")
    return margins(freq, return_ratio(v_driver, v_load, i_forward))


def main():
    root = os.getcwd()
    folder = os.environ.get("SIGNOFF_DIR", ".")
    worst, failed = None, False
    for loop in LOOPS:
        *_, modes = loop
        for mode in modes:
            try:
                found = run(root, folder, loop, mode)
            except (LoopError, OSError, ValueError) as error:
                print(f"failed: {error}")
                failed = True
                continue
            if not found:
                print(f"loop {loop[0]} {mode}: loop gain below 1 at every frequency")
                continue
            margin, crossing = found[0]
            print(f"pm_{loop[0]}_{mode}_deg = {margin:.2f}")
            print(f"fu_{loop[0]}_{mode}_mhz = {crossing / 1e6:.3f}")
            worst = margin if worst is None else min(worst, margin)
    if failed or worst is None:
        return 1
    print(f"pm_min_deg = {worst:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
