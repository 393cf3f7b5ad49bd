"""Draws doc/ron_sweep.png and doc/slots4_tt.png from the runs of `make plots`."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from waveforms import read_wrdata  # noqa: E402

RUNS = os.path.join(ROOT, "build", "signoff")
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_hot")


def ron_sweep():
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    for corner in CORNERS:
        table = read_wrdata(os.path.join(RUNS, "ortolan_slot.sim.ron_sweep", "spec", "ron_sweep", corner, "ron_sweep.txt"))
        scale = next(name for name in table if name != "ron_kohm")
        axes.plot(table[scale], table["ron_kohm"], label=corner)
    axes.set_xlabel("input voltage (V)")
    axes.set_ylabel("Ron of sample_tg (kohm)")
    axes.set_title("sample_tg on-resistance, schematic (ron_sweep)", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "ron_sweep.png"))


def slots4():
    table = read_wrdata(os.path.join(RUNS, "ortolan_slot.sim.slots4", "spec", "slots4", "tt", "slots4.txt"))
    time = table["time"] * 1e6
    figure, axes = plt.subplots(2, 1, figsize=(6.5, 4.2), dpi=110, sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    axes[0].plot(time, table["top_p"], linewidth=0.7, label="top_p")
    axes[0].plot(time, table["top_n"], linewidth=0.7, label="top_n")
    axes[0].set_ylabel("top plates (V)")
    axes[0].set_title("four slots at tt, extracted array, co-simulated logic (slots4)", fontsize=9)
    axes[0].legend(fontsize=8, loc="upper right")
    axes[0].grid(alpha=0.3)
    for bit in range(4):
        axes[1].plot(time, table[f"ant{bit}"] / table[f"ant{bit}"].max() * 0.8 + bit, linewidth=0.8)
    axes[1].set_yticks(range(4), [f"ant_en{bit}" for bit in range(4)], fontsize=7)
    axes[1].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "slots4_tt.png"))


if __name__ == "__main__":
    ron_sweep()
    slots4()
