"""Convergence of the converter runs at the fast corners and crossings, with the solver perturbed both ways."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bench_times import run_times  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BASE_CONFIG = "build/crossings/ortolan_slot.toml"
BASE_OPTIONS = 'options = "method=gear reltol=1e-4"'
BENCHES = ("slots4_ends", "overrange")
CORNERS = ("fast_hot", "fast_low", "slow_bcs", "fast_wcs")
CLOCK_SHIFT_PS = 5
SETTINGS = {
    "as_ci": {},
    "reltol_2e-4": {"options": 'options = "method=gear reltol=2e-4"'},
    "reltol_5e-5": {"options": 'options = "method=gear reltol=5e-5"'},
    f"clock_{CLOCK_SHIFT_PS}ps": {"clock_ps": CLOCK_SHIFT_PS},
}
NOMINAL = "as_ci"
LSB_MV = 1.5625          # input LSB, taken for the plate's LSB too (they differ by under 1%)
NEAR_TRANSITION = 0.25   # LSB; closer than this a code may move with any accurate setting
TOLERANCE_LSB = 0.1      # allowed change of the sampled differential and of the last residue
CORES_A_RUN = 4
RUNS_AT_ONCE = 2

KEPT = re.compile(r"^kept: sample (\S+) us antenna (\d+) code (\d+) tag (\d+) sampled (\S+) mV residue (\S+) mV$")
STOP = re.compile(r"timestep too small; time = (\S+)|aborted|error", re.IGNORECASE)
TIME = re.compile(r"time = ([-+0-9.eE]+)")


class PerturbationError(ValueError):
    """A run folder lacks what the table needs, or holds a line that does not parse."""


# PREPARATION

def shifted_clock(text, shift_ps):
    """The four-slot include with the clock's start delayed by shift_ps."""
    line = re.compile(r"^(vclk clk_source 0 pulse\(0 \{vdd\} )100n( .*)$", re.MULTILINE)
    if not line.search(text):
        raise PerturbationError("the four-slot include has no clock source of the expected form")
    return line.sub(rf"\g<1>{100 + shift_ps / 1000:.3f}n\g<2>", text)


def prepare(folder, setting):
    """Configuration of one setting, and the deck copies that it runs."""
    change = SETTINGS[setting]
    folder.mkdir(parents=True, exist_ok=True)
    config = (ROOT / BASE_CONFIG).read_text()
    if BASE_OPTIONS not in config:
        raise PerturbationError(f"{BASE_CONFIG} has no line {BASE_OPTIONS}")
    if "options" in change:
        config = config.replace(BASE_OPTIONS, change["options"])
    if "clock_ps" in change:
        include = folder / "slots4_run.inc"
        include.write_text(shifted_clock((ROOT / "benches" / "slots4_run.inc").read_text(), change["clock_ps"]))
        for bench in BENCHES:
            deck = (ROOT / "benches" / f"{bench}.sp").read_text()
            deck = deck.replace(".include ../spice/", f".include {ROOT}/spice/")
            deck = deck.replace(".include slots4_run.inc", f".include {include}")
            (folder / f"{bench}.sp").write_text(deck)
            config = config.replace(f'deck = "benches/{bench}.sp"', f'deck = "{folder.relative_to(ROOT)}/{bench}.sp"')
    path = folder / "ortolan_slot.toml"
    path.write_text(config)
    return path


def simulate(job):
    config, bench, out = job
    with open(out.parent / f"{bench}.log", "w") as log:
        return subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", ",".join(CORNERS),
                               "-j", str(CORES_A_RUN), "--out", str(out.relative_to(ROOT))],
                              cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode


# READING

def read_run(folder):
    """{'ended': bool, 'stop_us': float or None, 'kept': [(antenna, code, sampled_mv, residue_mv)]} of one run."""
    log = folder / "run.log"
    if not log.is_file():
        raise PerturbationError(f"{folder} has no run.log")
    stop_us = None
    for line in log.read_text(errors="replace").splitlines():
        if STOP.search(line):
            found = TIME.search(line)
            stop_us = float(found[1]) * 1e6 if found else float("nan")
            break
    kept = []
    post = folder / "post.log"
    if stop_us is None:
        if not post.is_file():
            raise PerturbationError(f"{folder} ran to its end but has no post.log")
        for line in post.read_text().splitlines():
            if not line.startswith("kept:"):
                continue
            match = KEPT.match(line)
            if not match:
                raise PerturbationError(f"{post}: a kept line does not parse: {line}")
            kept.append((int(match[2]), int(match[3]), float(match[5]), float(match[6])))
        if not kept:
            raise PerturbationError(f"{post} holds no kept code")
    return {"ended": stop_us is None, "stop_us": stop_us, "kept": kept}


def distance_lsb(residue_mv):
    """How far the input lies from the nearest code transition, from the residue at decision 0."""
    residue = abs(residue_mv) / LSB_MV
    return min(residue, abs(1 - residue))


def compare(nominal, other):
    """Differences of a perturbed run from the nominal one: codes away from a transition, plates near one."""
    problems = []
    if len(nominal) != len(other):
        return [f"{len(other)} kept codes against {len(nominal)}"]
    for (antenna, code, sampled, residue), (antenna_o, code_o, sampled_o, residue_o) in zip(nominal, other):
        if antenna != antenna_o:
            problems.append(f"antenna {antenna_o} where {antenna} was kept")
            continue
        if min(distance_lsb(residue), distance_lsb(residue_o)) >= NEAR_TRANSITION:
            if code != code_o:
                problems.append(f"antenna {antenna} code {code_o} against {code}")
            continue
        for name, value, value_o in (("sampled", sampled, sampled_o), ("residue", residue, residue_o)):
            if abs(value - value_o) > TOLERANCE_LSB * LSB_MV:
                problems.append(f"antenna {antenna} {name} {value_o:.4f} mV against {value:.4f} mV")
    return problems


def table(results, times):
    """Markdown rows of every run, and the count of runs that failed the judgement."""
    rows = ["| bench | corner | setting | end reached | kept codes | against the run as CI runs it | time (s) |",
            "|---|---|---|---|---|---|---|"]
    failures = 0
    for bench in BENCHES:
        for corner in CORNERS:
            nominal = results[(NOMINAL, bench, corner)]
            for setting in SETTINGS:
                run = results[(setting, bench, corner)]
                if not run["ended"]:
                    verdict, codes = f"stopped at {run['stop_us']:.3f} us", ""
                    failures += 1
                else:
                    codes = ", ".join(str(code) for _, code, _, _ in run["kept"])
                    if setting == NOMINAL:
                        verdict = "reference" if nominal["ended"] else ""
                    elif not nominal["ended"]:
                        verdict = "no reference"
                    else:
                        problems = compare(nominal["kept"], run["kept"])
                        failures += bool(problems)
                        verdict = "; ".join(problems) or "within tolerance"
                ended = "yes" if run["ended"] else "no"
                seconds = times[(setting, bench, corner)]
                rows.append(f"| {bench} | {corner} | {setting} | {ended} | {codes} | {verdict} | {seconds:.0f} |")
    return rows, failures


def main(argv):
    global CORNERS
    if len(argv) == 3 and argv[1] == "--corners":
        CORNERS = tuple(argv[2].split(","))
    elif len(argv) > 1:
        print("usage: perturbation.py [FOLDER [--corners A,B]]", file=sys.stderr)
        return 2
    top = ROOT / (argv[0] if argv else "build/perturbation")
    jobs = []
    for setting in SETTINGS:
        config = prepare(top / setting, setting)
        for bench in BENCHES:
            jobs.append((config, bench, top / setting / bench))
    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        list(pool.map(simulate, jobs))

    results, times = {}, {}
    try:
        for setting in SETTINGS:
            for bench in BENCHES:
                spec = top / setting / bench / "spec"
                seconds = run_times(spec)
                for corner in CORNERS:
                    results[(setting, bench, corner)] = read_run(spec / bench / corner)
                    times[(setting, bench, corner)] = seconds.get((bench, corner), float("nan"))
    except PerturbationError as error:
        print(f"perturbation: {error}", file=sys.stderr)
        return 1
    rows, failures = table(results, times)
    text = "\n".join(rows) + "\n"
    (top / "table.md").write_text(text)
    print(text)
    total = len(results)
    print(f"{total - failures} of {total} runs reached their end within the tolerance, {failures} did not")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
