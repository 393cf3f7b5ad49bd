"""Runs of the chip-level model and of its characterization inside a signoff command bench."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "build", "model", "ortolan_slot_model_tb")
CHARACTERIZE = os.path.join(ROOT, "model", "characterize.py")

# Every error term that the model can switch off, as its +ideal_ plusarg names it.
ERROR_TERMS = ("ron", "held", "ktc", "weights", "parasitics", "settling", "offset", "noise", "delay")

FRAME_NS = 96 * 2 * 208.333  # the testbench's clock at its 1 ps resolution


class RunError(RuntimeError):
    pass


def run_folder():
    try:
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError:
        raise RunError("SIGNOFF_DIR is not set: run this as a signoff command bench") from None
    if not os.path.isdir(folder):
        raise RunError(f"no run folder {folder}")
    return folder


def seed():
    """The mismatch sample's seed, or 1 for nominal devices, so that the model's noise repeats."""
    text = os.environ.get("SIGNOFF_SEED", "")
    return int(text) if text else 1


def _run(command, log_path):
    with open(log_path, "w") as log:
        done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=ROOT)
        log.write(done.stdout)
    if done.returncode != 0:
        tail = "\n".join(done.stdout.splitlines()[-15:])
        raise RunError(f"{os.path.basename(command[1] if command[0] == sys.executable else command[0])} failed "
                       f"(exit {done.returncode}), see {log_path}:\n{tail}")
    return done.stdout


def characterize(folder):
    """Block simulations of this corner and sample, written to a parameter file, their figures passed on."""
    params = os.path.join(folder, "model.params")
    output = _run([sys.executable, CHARACTERIZE, params], os.path.join(folder, "characterize.log"))
    sys.stdout.write(output)
    return params


def transistor_slots(folder):
    """The kept codes of the transistor four-slot run at this corner, by antenna."""
    codes_path = os.path.join(folder, "slots4_codes.txt")
    _run([sys.executable, CHARACTERIZE, "--slots4", codes_path], os.path.join(folder, "slots4.log"))
    return read_transistor_codes(codes_path)


def read_transistor_codes(path):
    codes = {}
    try:
        handle = open(path)
    except OSError as error:
        raise RunError(f"{path}: {error}") from None
    with handle:
        for line in handle:
            words = dict(word.split("=", 1) for word in line.split() if "=" in word)
            if not words:
                continue
            try:
                antenna, code, tag = int(words["antenna"]), int(words["code"]), int(words["tag"])
            except (KeyError, ValueError):
                raise RunError(f"{path}: unreadable line {line.strip()!r}") from None
            del tag  # tags are the four-slot bench's own rows
            codes.setdefault(antenna, code)
    if sorted(codes) != [0, 1, 2, 3]:
        raise RunError(f"{path}: kept codes of antennas {sorted(codes)}, not all four")
    return codes


def model(folder, name, params, mode, kept, ideal=(), extra=()):
    """One run of the chip-level model; returns the path of its kept codes."""
    if not os.access(MODEL, os.X_OK):
        raise RunError(f"no model binary {MODEL}: run make first")
    unknown = [term for term in ideal if term not in ERROR_TERMS]
    if unknown:
        raise RunError(f"the model has no error term {unknown[0]}")
    out = os.path.join(folder, f"{name}.txt")
    command = [MODEL, f"+params={params}", f"+mode={mode}", f"+kept={kept}", f"+out={out}", f"+seed={seed()}"]
    command += [f"+ideal_{term}" for term in ideal] + list(extra)
    _run(command, os.path.join(folder, f"{name}.log"))
    return out


def figure(name, value):
    print(f"{name} = {value:.6g}")
