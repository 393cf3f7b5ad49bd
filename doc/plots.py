"""Draws the datasheet's curves from the folder that `signoff run signoff/ortolan_slot.toml` left."""

import os
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import spectrum  # noqa: E402
from waveforms import read_wrdata  # noqa: E402

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_hot")
RECORD, CYCLES = 4096, 1639


def bench_folder(run, bench, point):
    folder = os.path.join(run, "spec", bench, point)
    if not os.path.isdir(folder):
        sys.exit(f"no run of {bench} at {point} under {run}: run make test first")
    return folder


def figures(folder):
    """The name = value lines that a command bench printed."""
    found = {}
    with open(os.path.join(folder, "command.log")) as log:
        for line in log:
            words = line.split(" = ")
            if len(words) == 2:
                try:
                    found[words[0].strip()] = float(words[1])
                except ValueError:
                    pass
    return found


def save(figure, name):
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, name))
    plt.close(figure)


def ron_sweep(run):
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    for corner in CORNERS:
        table = read_wrdata(os.path.join(bench_folder(run, "ron_sweep", corner), "ron_sweep.txt"))
        scale = next(name for name in table if name != "ron_kohm")
        axes.plot(table[scale], table["ron_kohm"], label=corner)
    axes.set_xlabel("input voltage (V)")
    axes.set_ylabel("Ron of sample_tg (kohm)")
    axes.set_title("sample_tg on-resistance, schematic (CI run, ron_sweep)", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, "ron_sweep.png")


def slots4(run):
    table = read_wrdata(os.path.join(bench_folder(run, "slots4", "tt"), "slots4.txt"))
    time = table["time"] * 1e6
    figure, axes = plt.subplots(2, 1, figsize=(6.5, 4.2), dpi=110, sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    axes[0].plot(time, table["top_p"], linewidth=0.7, label="top_p")
    axes[0].plot(time, table["top_n"], linewidth=0.7, label="top_n")
    axes[0].set_ylabel("top plates (V)")
    axes[0].set_title("four slots at tt, extracted array, co-simulated logic (CI run, slots4)", fontsize=9)
    axes[0].legend(fontsize=8, loc="upper right")
    axes[0].grid(alpha=0.3)
    for bit in range(4):
        axes[1].plot(time, table[f"ant{bit}"] / table[f"ant{bit}"].max() * 0.8 + bit, linewidth=0.8)
    axes[1].set_yticks(range(4), [f"ant_en{bit}" for bit in range(4)], fontsize=7)
    axes[1].set_xlabel("time (us)")
    save(figure, "slots4_tt.png")


def linearity(run):
    """DNL and INL of the sample with the largest |DNL|."""
    samples = sorted(name for name in os.listdir(os.path.join(run, "spec", "model_dnl")) if name.startswith("tt_sample_"))
    if not samples:
        sys.exit("no model_dnl samples in the run")
    worst = max(samples, key=lambda name: figures(bench_folder(run, "model_dnl", name))["dnl_lsb"])
    table = np.loadtxt(os.path.join(bench_folder(run, "model_dnl", worst), "linearity.txt"))
    figure, axes = plt.subplots(2, 1, figsize=(6.5, 4.2), dpi=110, sharex=True)
    axes[0].plot(table[:, 0], table[:, 1], linewidth=0.5)
    axes[0].set_ylabel("DNL (LSB)")
    axes[0].set_title(f"model with the extracted array and comparator at mismatch {worst.replace('_', ' ')} (CI run, model_dnl)", fontsize=8)
    axes[1].plot(table[:, 0], table[:, 2], linewidth=0.7)
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    for axis in axes:
        axis.grid(alpha=0.3)
    save(figure, "model_dnl.png")


def tone(run):
    """Spectrum of the worst antenna at the corner with the lowest SNDR."""
    corner = min(CORNERS, key=lambda name: figures(bench_folder(run, "model", name))["sndr_db"])
    kept = spectrum.read_kept(os.path.join(bench_folder(run, "model", corner), "tone.txt"))
    records = spectrum.antenna_records(kept, RECORD, skip=1)
    antenna = min(records, key=lambda name: spectrum.sndr_db(records[name], CYCLES))
    codes = records[antenna]
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[1:-1] *= 2
    level = 10 * np.log10(np.maximum(power / power.max(), 1e-15))
    frequency = np.arange(level.size) * 25.0 / RECORD
    figure, axes = plt.subplots(figsize=(6.5, 3.4), dpi=110)
    axes.plot(frequency, level, linewidth=0.5)
    axes.set_ylim(-130, 5)
    axes.set_xlabel("frequency (kHz), antenna sampled at 25 kS/s")
    axes.set_ylabel("dB relative to the tone")
    axes.set_title(f"model, antenna {antenna} at {corner}, 10.004 kHz at -1 dBFS, SNDR {spectrum.sndr_db(codes, CYCLES):.1f} dB "
                   "(CI run, model)", fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, "model_spectrum.png")


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "signoff", "ortolan_slot")
    ron_sweep(run)
    slots4(run)
    linearity(run)
    tone(run)


if __name__ == "__main__":
    main()
