"""Merge the MOS fingers of Magic's extraction into multi-finger devices, wiring kept.

    merge_fingers.py IN.spice OUT.spice

Magic writes every gate finger as a device of its own, so the drawn tri_core has about 1,200 MOS
instances where the schematic has about 110, and ngspice runs several times slower. Fingers with
the same model, length and terminals are one device: they become one instance with the summed
width, junction areas and perimeters and ng set to the finger count. RF varactor fingers
(rfmode=1) become cells of RF_CELL fingers repeated with m, as drawn, because the RF model puts one
gate resistance on each instance. Every other line, wiring capacitance included, is copied as it
is.
"""
import re
import sys
from collections import OrderedDict

RF_CELL = 8
SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def spice(number, unit):
    return f"{number / SCALE[unit]:.6g}{unit}"


def merge(lines):
    out, groups = [], OrderedDict()
    for line in lines:
        words = line.split()
        if not (words and words[0][0] in "Xx" and len(words) > 5 and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos")):
            out.append(line)
            continue
        drain, gate, source, bulk = words[1:5]
        params = dict(word.split("=", 1) for word in words[6:])
        # source and drain swap from finger to finger
        key = (words[5], gate, bulk, tuple(sorted((drain, source))), params["l"], params.get("rfmode"),
               params.get("pre_layout"))
        groups.setdefault(key, []).append((words[0], drain, source, params))
        if len(groups[key]) == 1:
            out.append(key)

    merged = []
    for item in out:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        fingers = groups[item]
        name, drain, source, first = fingers[0]
        model, gate, bulk = item[0], item[1], item[2]
        total = {key: sum(value(f[3][key]) for f in fingers) for key in SUMMED if key in first}
        count = len(fingers)
        if first.get("rfmode") == "1":
            if count % RF_CELL:
                raise ValueError(f"{name}: {count} RF fingers are not whole cells of {RF_CELL}")
            cells, ng = count // RF_CELL, RF_CELL
            share = {key: total[key] / cells for key in total}
        else:
            cells, ng = 1, count
            share = total
        fields = [f"{key}={spice(share[key], 'p' if key in ('as', 'ad') else 'u')}" for key in SUMMED if key in share]
        extra = [f"{key}={first[key]}" for key in ("l", "pre_layout", "rfmode") if key in first]
        multiplier = [f"m={cells}"] if cells > 1 else []
        merged.append(" ".join([name, drain, gate, source, bulk, model, *fields, f"ng={ng}", *extra, *multiplier]))
    return merged


def main():
    source, target = sys.argv[1], sys.argv[2]
    lines = open(source).read().splitlines()
    merged = merge(lines)
    if merged and merged[0].startswith("*"):
        merged[0] = merged[0].replace("extracted by Magic", "extracted by Magic, MOS fingers merged")
    before = sum(1 for line in lines if re.search(r"\bsg13_lv_[np]mos\b", line))
    after = sum(1 for line in merged if re.search(r"\bsg13_lv_[np]mos\b", line))
    with open(target, "w") as out:
        out.write("\n".join(merged) + "\n")
    print(f"{source}: {before} MOS fingers merged into {after} devices in {target}")


if __name__ == "__main__":
    main()
