"""Bench rtl_bench: the self-checking bench of sar_ctrl around the chip-level model, in Icarus."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import parameters  # noqa: E402
import runs  # noqa: E402

SOURCES = ["tb/rtl_bench.sv", "model/ortolan_slot_model.sv", "model/sar_core_model.sv", "rtl/sar_ctrl.sv", "rtl/clock_gate.sv", "rtl/decision_bit.sv"]
FIGURES = ("kept_codes", "lsb_cases", "code_failures", "decision_failures", "tag_failures", "sequence_failures",
           "ring_failures", "reset_failures", "unknown_failures", "mode_failures", "window_failures", "count_changes",
           "standby_entries", "checks", "failures")


def read_figures(text):
    found = dict(re.findall(r"(?m)^(\w+) = (-?\d+)$", text))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise runs.RunError(f"the bench printed no {', '.join(missing)}")
    if "$finish called" not in text:
        raise runs.RunError("the bench did not reach its end")
    return {name: int(found[name]) for name in FIGURES}


def main():
    try:
        folder = runs.run_folder()
        params_path = runs.characterize(folder)
        params = parameters.read(params_path)
        allowance = {"static_lsb": parameters.static_error_lsb(params), "gain_error": parameters.gain_error(params),
                     "lag_ns": parameters.tracking_tau_s(params) * 1e9}
        for name, value in allowance.items():
            runs.figure(f"allowed_{name}", value)

        binary = os.path.join(folder, "rtl_bench.vvp")
        compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", binary, *SOURCES],
                                  cwd=ROOT, capture_output=True, text=True)
        if compiled.returncode != 0:
            raise runs.RunError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
        ran = subprocess.run(["vvp", "-n", binary, f"+params={params_path}"]
                             + [f"+{name}={value:.6g}" for name, value in allowance.items()],
                             cwd=folder, capture_output=True, text=True)
        with open(os.path.join(folder, "rtl_bench.log"), "w") as log:
            log.write(ran.stdout + ran.stderr)
        if ran.returncode != 0:
            raise runs.RunError(f"vvp failed (exit {ran.returncode}):\n{ran.stdout[-2000:]}{ran.stderr[-2000:]}")
        sys.stdout.write("".join(line + "\n" for line in ran.stdout.splitlines() if line.startswith("FAIL")))
        for name, value in read_figures(ran.stdout).items():
            runs.figure(name, value)
    except (runs.RunError, parameters.ParameterError, OSError) as error:
        print(f"rtl_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
