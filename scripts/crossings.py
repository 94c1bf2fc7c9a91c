"""Block benches at the crossed corners, one run folder a run under build/crossings, and a summary table."""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = Path(PDK_ROOT, "ihp-sg13g2/libs.tech/ngspice")
CONFIG = ROOT / "signoff/clover_vco.toml"
BUILD = ROOT / "build/crossings"
DRAWN = ROOT / "build/extracted/tri_core.merged.spice"


class Crossing(NamedTuple):
    mos: str
    hbt: str
    cap: str
    res: str
    vdd: float
    temp: float


# CROSSINGS
CROSSINGS = {
    "ss_hot_low": Crossing("mos_ss", "hbt_wcs", "cap_wcs", "res_wcs", 1.14, 85),
    "ff_cold_high": Crossing("mos_ff", "hbt_bcs", "cap_bcs", "res_bcs", 1.26, -40),
    "ff_hot_low": Crossing("mos_ff", "hbt_bcs", "cap_bcs", "res_bcs", 1.14, 85),
    "passive_fast": Crossing("mos_tt", "hbt_wcs", "cap_bcs", "res_bcs", 1.20, 27),
    "passive_slow": Crossing("mos_tt", "hbt_bcs", "cap_wcs", "res_wcs", 1.20, 27),
}

# BENCHES
# longest first, so that the parallel jobs end together; the vco bench runs only when asked for
BENCHES = ("vco", "rejection", "bias", "port")
DEFAULT_BENCHES = ("rejection", "bias", "port")
MINUTES = {"vco": 90, "rejection": 60, "bias": 30, "port": 15}
POST = {"vco": "benches/vco_post.py", "rejection": "benches/rejection_post.py"}
REQUIRED = {"vco": ("ramp_start_ns", "step_start_ns"), "rejection": ("rej_tp_db", "rej_pp_db")}

# IREF PAD CAPACITANCE
# the benches' own value runs under build/crossings, any other under a folder of its own
IREF_CAP = "1p"

FIGURE = re.compile(r"^([A-Za-z]\w*) = (\S+)\s*$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class CannotBuild(Exception):
    pass


# DECKS
def bias_deck(crossing):
    """The bias bench with its own corner lines swapped, as the Makefile's bias target does."""
    text = (ROOT / "benches/bias.sp").read_text()
    swaps = [
        (r"^\.include \.\./cells/", f".include {ROOT}/cells/"),
        (r"^\.lib cornerMOSlv\.lib .*$", f".lib cornerMOSlv.lib {crossing.mos}"),
        (r"^\.lib cornerHBT\.lib .*$", f".lib cornerHBT.lib {crossing.hbt}"),
        (r"^\.lib cornerCAP\.lib .*$", f".lib cornerCAP.lib {crossing.cap}"),
        (r"^\.lib cornerRES\.lib .*$", f".lib cornerRES.lib {crossing.res}"),
        (r"^\.param vdd=.*$", f".param vdd={crossing.vdd:.2f}"),
        (r"^\.temp .*$", f".temp {crossing.temp:g}"),
        (r"^\.param iref_cap=.*$", f".param iref_cap={IREF_CAP}"),
    ]
    for pattern, line in swaps:
        text, count = re.subn(pattern, line, text, flags=re.M)
        if count == 0:
            raise CannotBuild(f"benches/bias.sp has no line matching {pattern}")
    return text


def signoff_deck(bench, crossing):
    """A deck as signoff builds it: kit sections, options, temperature and supply, then the bench.

    The deck's own includes are read from the project root, so every cell is
    simulated as it is in the tree at run time, and the tri_core as extracted by make layout.
    """
    if not DRAWN.is_file():
        raise CannotBuild(f"no extraction {DRAWN.relative_to(ROOT)} (make layout)")
    lines = [re.sub(r"^\.include\s+cells/tri_core\.sp\s*$", f".include {DRAWN}", line, flags=re.I)
             for line in (ROOT / f"benches/{bench}.sp").read_text().splitlines()[1:]]
    deck = [re.sub(r"^\.include\s+(?!/)", f".include {ROOT}/", line, flags=re.I)
            for line in lines if line.strip().lower() != ".end"]
    if any(line.lower().startswith(".lib") for line in deck):
        raise CannotBuild(f"benches/{bench}.sp loads models of its own")
    options = tomllib.loads(CONFIG.read_text()).get("spice", {}).get("options", "")
    process = crossing.mos.removeprefix("mos_")
    sections = {"MOSlv": crossing.mos, "MOShv": crossing.mos, "RES": crossing.res, "CAP": crossing.cap,
                "HBT": crossing.hbt, "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    head = [f"* {bench} at {crossing.vdd:.2f} V, {crossing.temp:g} C"]
    head += [f".lib {KIT}/models/corner{name}.lib {section}" for name, section in sections.items()]
    head += [f".include {KIT}/models/sg13g2_bondpad.lib", f".option seed=1 {options}",
             f".temp {crossing.temp:g}", f".param vdd={crossing.vdd:.2f}"]
    # the bench include sets its own vdd and pin capacitance for runs by hand, so both are given again last
    tail = [f".param vdd={crossing.vdd:.2f}", f".param iref_cap={IREF_CAP}", ".end"]
    return "\n".join(head + deck + tail) + "\n"


# RUNS
def run(name, bench):
    """Simulate one bench at one crossing in a fresh folder; the outcome is written to exit.txt."""
    folder = BUILD / name / bench
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    init = (KIT / ".spiceinit").read_text()
    try:
        if bench == "bias":
            deck = bias_deck(CROSSINGS[name])
        else:
            deck = signoff_deck(bench, CROSSINGS[name])
            init += f"\nset num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n"
    except (CannotBuild, OSError, tomllib.TOMLDecodeError) as error:
        (folder / "exit.txt").write_text(f"no deck: {error}\n")
        return
    (folder / ".spiceinit").write_text(init)
    (folder / f"{bench}.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT, OMP_NUM_THREADS="1")
    start = time.time()
    with open(folder / "ngspice.log", "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=folder, env=environment,
                                    stdout=log, stderr=subprocess.STDOUT, timeout=60 * MINUTES[bench])
            outcome = f"exit {result.returncode}"
        except subprocess.TimeoutExpired:
            outcome = f"time-out after {MINUTES[bench]} min"
        except OSError as error:
            outcome = f"ngspice not started: {error}"
    (folder / "exit.txt").write_text(f"{outcome}\n{time.time() - start:.0f}\n")
    print(f"{name} {bench}: {outcome}", flush=True)
    post(name, bench)


def post(name, bench):
    """The bench's post script on a finished run, with its exit status as the last line of post.log."""
    folder = BUILD / name / bench
    if bench not in POST or not (folder / "exit.txt").is_file():
        return
    (folder / "post.log").unlink(missing_ok=True)
    if (folder / "exit.txt").read_text().startswith("exit 0\n"):
        with open(folder / "post.log", "w") as log:
            result = subprocess.run([sys.executable, POST[bench]], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                    env=dict(os.environ, SIGNOFF_DIR=str(folder)))
        with open(folder / "post.log", "a") as log:
            log.write(f"post exit {result.returncode}\n")


# RESULTS
def collect(name, bench):
    """(figures {name: printed value}, reasons the run failed, seconds) from one run folder."""
    folder = BUILD / name / bench
    if not (folder / "exit.txt").is_file():
        return {}, ["not run"], None
    outcome, *rest = (folder / "exit.txt").read_text().splitlines()
    seconds = int(rest[0]) if rest else None
    reasons = [] if outcome == "exit 0" else [outcome]
    logs = [folder / "ngspice.log"] + ([folder / "post.log"] if bench in POST else [])
    figures = {}
    for path in logs:
        if not path.is_file():
            reasons.append(f"no {path.name}")
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                figures[match[1]] = match[2]
            elif line.startswith("post exit ") and line != "post exit 0":
                reasons.append(line)
            elif line.startswith("failed:"):
                reasons.append(line.removeprefix("failed:").strip())
            # a measure that finds nothing is the deck's own to report, as FAILED
            elif (re.match(r"\s*(error|fatal)", line, re.I) and not line.startswith("Error: measure")
                  or "timestep too small" in line):
                reasons.append(f"{path.name}: {line.strip()}")
    # the bias bench prints FAILED where a measure found nothing
    bad = [key for key, value in figures.items() if not NUMBER.fullmatch(value)]
    if bad:
        reasons.append(f"{len(bad)} figures not numbers: {', '.join(bad[:5])}{' ...' if len(bad) > 5 else ''}")
    if not figures:
        reasons.append("no figure")
    reasons += [f"no {key}" for key in REQUIRED.get(bench, ()) if figures and key not in figures]
    return figures, reasons, seconds


def summary(names, benches):
    lines = ["# Crossed corners", "",
             "| Crossing | MOS | HBT | Cap | Res | VDD (V) | Temp (C) |", "|---|---|---|---|---|---|---|"]
    lines += [f"| {name} | {c.mos} | {c.hbt} | {c.cap} | {c.res} | {c.vdd:.2f} | {c.temp:g} |"
              for name, c in CROSSINGS.items() if name in names]
    lines += ["", "## Runs", "", "| Crossing | Bench | Status | Figures | Seconds | Reasons |",
              "|---|---|---|---|---|---|"]
    results = {(name, bench): collect(name, bench) for name in names for bench in benches}
    for (name, bench), (figures, reasons, seconds) in results.items():
        status = "failed" if reasons else "done"
        cause = "; ".join(reason.replace("|", "/") for reason in reasons)
        lines.append(f"| {name} | {bench} | {status} | {len(figures)} | {'' if seconds is None else seconds} | {cause} |")
    for bench in benches:
        keys = list(dict.fromkeys(key for name in names for key in results[name, bench][0]))
        lines += ["", f"## {bench}", "", "| Figure | " + " | ".join(names) + " |",
                  "|---" * (len(names) + 1) + "|"]
        if not keys:
            lines.append("| no figure | " + " | ".join("failed" for _ in names) + " |")
        for key in keys:
            lines.append(f"| {key} | " + " | ".join(results[name, bench][0].get(key, "none") for name in names) + " |")
    (BUILD / "summary.md").write_text("\n".join(lines) + "\n")
    return sum(1 for _, reasons, _ in results.values() if reasons)


def main():
    global BUILD, IREF_CAP
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--crossing", nargs="+", choices=list(CROSSINGS), default=list(CROSSINGS))
    parser.add_argument("--bench", nargs="+", choices=BENCHES, default=list(DEFAULT_BENCHES))
    parser.add_argument("--iref-cap", default=IREF_CAP, help="pad capacitance on IREF, as ngspice reads it (200f, 0)")
    parser.add_argument("--collect", action="store_true",
                        help="no simulation: rerun the post scripts and rebuild the table from the run folders")
    args = parser.parse_args()
    if args.iref_cap != IREF_CAP:
        BUILD = ROOT / f"build/crossings-iref-{args.iref_cap}"
        IREF_CAP = args.iref_cap
    names = [name for name in CROSSINGS if name in args.crossing]
    benches = [bench for bench in BENCHES if bench in args.bench]
    BUILD.mkdir(parents=True, exist_ok=True)
    if not args.collect:
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            for job in [pool.submit(run, name, bench) for bench in benches for name in names]:
                job.result()
    else:
        for name in names:
            for bench in benches:
                post(name, bench)
    failed = summary(names, benches)
    print(f"{BUILD / 'summary.md'}: {len(names) * len(benches)} runs, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
