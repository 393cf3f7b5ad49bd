"""Supply power in standby with the clock running, and a check that the converter stopped."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from slots4 import ANTENNAS, bits  # noqa: E402
from waveforms import WaveformError, average, column, crossings, figure, read_wrdata  # noqa: E402

PERIOD = 416.667e-9
SETTLE = 2e-6            # from the fall of the last valid to the window
WINDOW = 24 * PERIOD     # whole clock cycles, so the clock input's own charge averages out


def analyse(table, vdd, vref):
    level = vdd / 2
    time = column(table, "time")
    track = column(table, "track")
    valid = column(table, "valid")
    falls = crossings(time, valid, level, rising=False)
    if not falls:
        raise WaveformError("the run holds no complete valid pulse")
    start = falls[-1] + SETTLE
    stop = start + WINDOW
    if stop > time[-1]:
        raise WaveformError(f"the converter did not stop: its last valid ends at {falls[-1] * 1e6:.3f} us, "
                            f"and the window would end after the run")
    if any(sample > falls[-1] for sample in crossings(time, track, level, rising=False)):
        raise WaveformError("the converter did not stop: track falls after the last valid")

    # STOPPED STATE
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise WaveformError("the window holds no step of the run")
    high = {"track": True, "cmp_clk": True, "valid": False, "ant0": True}
    high.update({f"ant{antenna}": False for antenna in range(1, ANTENNAS)})
    for name, want in high.items():
        signal = column(table, name)[inside]
        if (signal.min() > level) != want or (signal.max() > level) != want:
            state = "high" if want else "low"
            raise WaveformError(f"the converter did not stop: {name} is not {state} through the window")

    # code and tag keep the last kept conversion
    kept = (bits(table, "code", 10, falls[-1], level), bits(table, "tag", 2, falls[-1], level))
    for when in time[inside]:
        if (bits(table, "code", 10, when, level), bits(table, "tag", 2, when, level)) != kept:
            raise WaveformError(f"code and tag change in standby at {when * 1e6:.3f} us")

    # POWER
    supply = average(time, vdd * column(table, "iavdd"), start, stop)
    reference = average(time, vref * column(table, "ivref"), start, stop)
    digital = average(time, vdd * column(table, "idvdd"), start, stop)
    return {
        "standby_avdd_uw": supply * 1e6,
        "standby_vref_uw": reference * 1e6,
        "standby_dvdd_uw": digital * 1e6,
        "standby_analog_uw": (supply + reference) * 1e6,
        "code": kept[0],
        "tag": kept[1],
        "window_start_us": start * 1e6,
        "window_stop_us": stop * 1e6,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        vref = float(os.environ["SIGNOFF_VREF"])
        result = analyse(read_wrdata(os.path.join(folder, "standby.txt")), vdd, vref)
        for name in ("standby_avdd_uw", "standby_vref_uw", "standby_dvdd_uw", "standby_analog_uw",
                     "window_start_us", "window_stop_us"):
            figure(name, result[name])
        print(f"held: code {result['code']} tag {result['tag']}")
    except (KeyError, ValueError, WaveformError) as error:
        print(f"standby: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
