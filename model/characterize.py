#!/usr/bin/env python3
"""Block simulations that give the chip-level model its parameters at one corner and sample."""

import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import comparator_noise  # noqa: E402
import dac_weights  # noqa: E402
import parameters  # noqa: E402
import slots4  # noqa: E402
import waveforms  # noqa: E402
import worst_case  # noqa: E402

SAR_CORE = os.path.join(ROOT, "spice", "sar_core.spice")
SLOTS4_DECK = os.path.join(ROOT, "benches", "slots4.sp")

# 21 points over 0.15 to 1.05 V, a little beyond the input range and its overrange. A held point at
# 0.1 and 1.1 V had no operating point at fast_hot once the late block joined the core.
GATE_STEP = 0.045
GATE_V = tuple(round(0.15 + GATE_STEP * k, 3) for k in range(21))
INPUT_CM = 0.6           # mixer common mode; the held sweep keeps the two inputs symmetric about it
R_SOURCE = 5000.0
BITS = 9
OFFSET_CM = (0.6, 0.4, 0.3, 0.2)
SEARCH_LIMIT = 0.5       # offset search range, either sign
RESOLUTION = 20e-6       # widest bracket an offset may have
FIRST_SPAN = 1e-3        # half-width of the first bracket tried at 0.6 V
NEXT_SPAN = 0.25e-3      # half-width around the last offset at the next common mode
SEARCH_PASSES = 40       # at one common mode
DELAY_STEPS = (10e-3, 1e-3)
PASS_NAMES = ("pass_cm", "pass_test", "pass_decision", "pass_level", "pass_swing")
MISS = 9e99              # value a measure keeps when it fails
# A transient runs on past its last read, because a find at the stop time itself can fall
# outside the last step and fail.
READ_MARGIN_NS = 10

# Lines of an ngspice log that void a run. A failed measure prints "Error: measure" and "failed!".
LOG_FAULTS = re.compile(r"error|failed!|timestep too small|aborted|transient op|optran|not available"
                        r"|no such vector|singular matrix|cannot", re.IGNORECASE)

PARAM_KEYS = tuple(parameters.COUNTS.items())


class CharacterizeError(Exception):
    pass


# RUN SETTING

class Setting:
    def __init__(self, environ):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
                 "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VREF")
        missing = [name for name in names if not environ.get(name)]
        if missing or "SIGNOFF_SEED" not in environ:
            raise CharacterizeError(f"not run by signoff: {', '.join(missing or ['SIGNOFF_SEED'])} unset")
        self.folder = environ["SIGNOFF_DIR"]
        self.header = environ["SIGNOFF_HEADER"]
        self.netlist = environ["SIGNOFF_NETLIST"]
        self.corner = environ["SIGNOFF_CORNER"]
        for path in (self.folder, self.header, self.netlist):
            if not os.path.exists(path):
                raise CharacterizeError(f"no {path}")
        try:
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.vref = float(environ["SIGNOFF_VREF"])
            self.seed = int(environ["SIGNOFF_SEED"]) if environ["SIGNOFF_SEED"].strip() else 0
        except ValueError as error:
            raise CharacterizeError(f"unreadable corner setting: {error}") from None
        self.times = {}


def check_log(name, text, returncode):
    faults = [line.strip() for line in text.splitlines() if LOG_FAULTS.search(line)]
    if returncode != 0 or faults:
        shown = "; ".join(faults[:4]) or f"exit {returncode}"
        raise CharacterizeError(f"ngspice run {name} failed: {shown}")


def run_deck(setting, name, title, body):
    """Writes NAME.sp into the run folder, runs it in batch and returns its log."""
    if LOG_FAULTS.search(title):
        raise CharacterizeError(f"the title of {name} would read as a fault in its own log")
    deck = os.path.join(setting.folder, f"{name}.sp")
    log = os.path.join(setting.folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(f"{title}\n.include {setting.header}\n.include {setting.netlist}\n{body}\n.end\n")
    before = os.times()
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck], cwd=setting.folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    after = os.times()
    setting.times[name] = (after.children_user + after.children_system
                           - before.children_user - before.children_system)
    with open(log, errors="replace") as handle:
        text = handle.read()
    check_log(name, text, done.returncode)
    return text


def echoed_rows(text, tag, width):
    """Rows of numbers that a deck echoed as 'TAG v1 v2 ...', each with exactly width values."""
    rows = []
    for line in text.splitlines():
        words = line.strip().strip('"').split()
        if not words or words[0] != tag or (len(words) > 1 and words[1] == "="):
            continue
        if len(words) != width + 1:
            raise CharacterizeError(f"a {tag} row has {len(words) - 1} values, not {width}: {line.strip()}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise CharacterizeError(f"a {tag} row is not numbers: {line.strip()}") from None
        if not all(math.isfinite(value) and abs(value) < MISS / 10 for value in values):
            raise CharacterizeError(f"a {tag} row holds a failed or infinite value: {line.strip()}")
        rows.append(values)
    return rows


def printed_rows(text, *names):
    """Rows of a deck that prints the same names once a row, in that order, at full precision."""
    pattern = re.compile(r"^\s*(" + "|".join(map(re.escape, names)) + r")\s*=\s*(\S+)\s*$")
    rows, row = [], []
    for line in text.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        if match[1] != names[len(row)]:
            raise CharacterizeError(f"{match[1]} printed out of turn, {names[len(row)]} expected")
        try:
            value = float(match[2])
        except ValueError:
            raise CharacterizeError(f"{match[1]} is not a number: {match[2]}") from None
        if not math.isfinite(value) or abs(value) >= MISS / 10:
            raise CharacterizeError(f"{match[1]} holds a failed or infinite value")
        row.append(value)
        if len(row) == len(names):
            rows.append(row)
            row = []
    if row:
        raise CharacterizeError(f"the last row stops after {names[len(row) - 1]}")
    return rows


def printed(text, *names):
    """Values a deck printed as 'name = number', by name."""
    try:
        values = worst_case.read_values(text)
        found = worst_case.need(values, *names)
    except worst_case.FigureError as error:
        raise CharacterizeError(str(error)) from None
    for name, value in zip(names, found):
        if abs(value) >= MISS / 10:
            raise CharacterizeError(f"the measure {name} failed")
    return found


# SHARED DECK TEXT

def bus(name, bits=BITS):
    return " ".join(f"{name}{bit}" for bit in range(bits - 1, -1, -1))


def draw_blocks(*blocks, gate_supply="0"):
    """Blocks that take their mismatch draw only, all ports on ground.

    ngspice draws a sample's random values in the order of the instance lines, so every deck
    places its blocks in the order of sar_core (gates, array, drivers, comparator, latch, late
    block). The gates' isolation rings may be put on a supply, because at slow_cold an unpowered
    ring beside the late block left the operating point to ngspice's transient fallback
    (late weights, offset search). A
    block that precedes the one under test without being simulated is tied to ground here, and
    each block then carries the same draw as in the converter at that seed.
    """
    ports = {"sample_tg": 5, "cdac": 21, "cdac_driver": 38, "comparator": 7, "sr_latch": 5}
    lines = []
    for instance, cell in blocks:
        nets = ["0"] * ports[cell]
        if cell == "sample_tg":
            nets[3] = gate_supply
        lines.append(f"{instance} {' '.join(nets)} {cell}")
    return "\n".join(lines)


def core_line(track="track", clock="cmp_clk", dp=None, dn=None):
    dp = dp or " ".join(["low"] * BITS)
    dn = dn or " ".join(["low"] * BITS)
    return f".include {SAR_CORE}\nxcore vinp vinn vref avdd 0 {track} {clock}\n+ {dp}\n+ {dn} cmp sar_core"


# Supplies, reference and mixer of the decks that hold the whole sar_core.
FRONT_SOURCES = f"""* SUPPLIES
vanalog avdd 0 {{vdd}}
vdigital dvdd 0 {{vdd}}
vreference reference 0 {{vref}}
rreference reference vref 50
vlow low 0 0

* MIXER, 5 KOHM A SIDE
vsourcep sourcep 0 dc {INPUT_CM}
vsourcen sourcen 0 dc {INPUT_CM}
rsourcep sourcep vinp 5k
rsourcen sourcen vinn 5k
"""


# RON OF THE SAMPLING GATES

def ron_deck():
    first, last = GATE_V[0], GATE_V[-1]
    return f"""
* GATES UNDER TEST, IN SAR_CORE ORDER
xgatep in out_p track avdd 0 sample_tg
xgaten in out_n track avdd 0 sample_tg

* TRACK HIGH, OUTPUT 1 MV FROM THE INPUT
vsupply avdd 0 {{vdd}}
vtrack track 0 {{vdd}}
vin in 0 dc {INPUT_CM}
efollow mid 0 in 0 1
voffset_p out_p mid dc 1m
voffset_n out_n mid dc 1m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vin {first} {last} {GATE_STEP}
wrdata ron_plus.txt i(voffset_p) i(voffset_n)
alter voffset_p dc = -1m
alter voffset_n dc = -1m
dc vin {first} {last} {GATE_STEP}
wrdata ron_minus.txt i(voffset_p) i(voffset_n)
quit
.endc"""


def ron_from_sweeps(plus, minus, step=1e-3):
    """Ron of each gate at GATE_V from two sweeps with the output step above and below the input.

    The source current flows from the output into the gate, against the source's own sense, so
    the gate current is -i. Taking the difference removes leakage that does not depend on the step.
    """
    result = {}
    for table in (plus, minus):
        sweep = table.get("v-sweep")
        if sweep is None or len(sweep) != len(GATE_V) or not np.allclose(sweep, GATE_V, atol=1e-9):
            raise CharacterizeError("the Ron sweep does not run over the gate voltages")
    for side in "pn":
        name = f"i(voffset_{side})"
        if name not in plus or name not in minus:
            raise CharacterizeError(f"the Ron sweep lacks {name}")
        conductance = (minus[name] - plus[name]) / (2 * step)
        if not np.all(conductance > 0):
            raise CharacterizeError(f"the {side} gate does not conduct at every input")
        result[side] = 1 / conductance
    return result["p"], result["n"]


# HELD ERROR OF THE SAMPLING GATES

TRACK_EDGE = 10e-9
HOLD_READ = 150e-9       # after the track edge; the first strobe of a conversion comes at 208 ns
HOLD_CHECK = 100e-9
HOLD_DRIFT = 20e-6       # largest change between the two reads of a settled plate


def held_pairs():
    """Inputs of both sides in each run, differential about 0.6 V as in the converter."""
    return [(level, round(2 * INPUT_CM - level, 3)) for level in GATE_V]


def held_deck(max_step_ns=10):
    read = (TRACK_EDGE + HOLD_READ) * 1e9
    check = (TRACK_EDGE + HOLD_CHECK) * 1e9
    edge = TRACK_EDGE * 1e9
    points = []
    for input_p, input_n in held_pairs():
        points.append(f"""alter vsourcep dc = {input_p}
alter vsourcen dc = {input_n}
tran 1n {read + READ_MARGIN_NS:.1f}n 0 {max_step_ns}n
let held_p = {MISS}
let held_n = {MISS}
let early_p = {MISS}
let early_n = {MISS}
meas tran held_p find v(xcore.top_p) at={read:.1f}n
meas tran held_n find v(xcore.top_n) at={read:.1f}n
meas tran early_p find v(xcore.top_p) at={check:.1f}n
meas tran early_n find v(xcore.top_n) at={check:.1f}n
let error_p = (held_p - {input_p}) * 1e6
let error_n = (held_n - {input_n}) * 1e6
let drift_p = (held_p - early_p) * 1e6
let drift_n = (held_n - early_n) * 1e6
echo "held {input_p} {input_n} $&error_p $&error_n $&drift_p $&drift_n"
destroy all
""")
    return f"""
{core_line()}

{FRONT_SOURCES}
* TRACK AND COMPARATOR CLOCK THROUGH THE CONVERTER'S BOUNDARY CELLS
* The operating point is solved tracking, so the plates start settled at the input. The
* comparator stays in reset. The bit inputs hold still, so they are tied low directly.
vlogic_track logic_track 0 pwl(0 {{vdd}} {edge:.1f}n {{vdd}} {edge + 0.2:.1f}n 0)
xbuffer_track track logic_track dvdd dvdd 0 sg13g2_nand2b_2
xbuffer_clock cmp_clk dvdd dvdd dvdd 0 sg13g2_nand2b_2

* The late node joins each plate about a nanosecond after the edge, as in the converter, so the
* held error holds its charge sharing too.

.save v(xcore.top_p) v(xcore.top_n)
.control
set num_threads=1
{''.join(points)}quit
.endc"""


def held_errors(rows):
    """Held error of each side at GATE_V, and the largest drift between the two reads.

    Rows hold both inputs in volts, then both errors and both drifts in microvolts, because
    ngspice echoes six digits.
    """
    pairs = held_pairs()
    if len(rows) != len(pairs):
        raise CharacterizeError(f"the held sweep gave {len(rows)} points, not {len(pairs)}")
    held = {"p": {}, "n": {}}
    drift = 0.0
    for (input_p, input_n), row in zip(pairs, rows):
        if abs(row[0] - input_p) > 1e-9 or abs(row[1] - input_n) > 1e-9:
            raise CharacterizeError(f"held point {row[0]}, {row[1]} is not {input_p}, {input_n}")
        held["p"][input_p] = row[2] * 1e-6
        held["n"][input_n] = row[3] * 1e-6
        drift = max(drift, abs(row[4]) * 1e-6, abs(row[5]) * 1e-6)
    if drift > HOLD_DRIFT:
        raise CharacterizeError(f"a held plate still moves {drift * 1e6:.3g} uV between its two reads")
    try:
        return [held["p"][v] for v in GATE_V], [held["n"][v] for v in GATE_V], drift
    except KeyError as missing:
        raise CharacterizeError(f"no held point at {missing} V") from None


# CAPACITANCES

CORE_LEVELS = (0.6, 0.2)  # top-plate levels at the start and near the end of a conversion


def coupling_runs(sources, path):
    """Control lines that drive each top plate with AC in turn and write the capacitance into
    every source, from the imaginary part of its current at 1 MHz."""
    runs = []
    for side, on, off in (("p", "vtp", "vtn"), ("n", "vtn", "vtp")):
        runs.append(f"""alter @{on}[acmag] = 1
alter @{off}[acmag] = 0
ac lin 1 1meg 1meg
let scale = 1 / (2 * pi * 1meg)
foreach source {' '.join(sources)}
  let farads = abs(imag(i($source))) * scale
  echo "{side} $source $&farads" >> {path}
end
""")
    return runs


def array_deck():
    sources = ["vtp", "vtn", "vss"] + [f"vbp{bit}" for bit in range(BITS - 1, -1, -1)] + \
              [f"vbn{bit}" for bit in range(BITS - 1, -1, -1)]
    bottoms = "\n".join(f"v{name} {name} 0 dc {{vref}} ac 0" for name in
                        [f"bp{bit}" for bit in range(BITS - 1, -1, -1)] + [f"bn{bit}" for bit in range(BITS - 1, -1, -1)])
    runs = coupling_runs(sources, "couplings.txt")
    return f"""
{draw_blocks(("xgatep_draw", "sample_tg"), ("xgaten_draw", "sample_tg"))}

* ARRAY UNDER TEST
xarray top_p top_n {bus("bp")} {bus("bn")} avss cdac

* EVERY PORT HELD BY ITS OWN SOURCE
vtp top_p 0 dc 0.6 ac 1
vtn top_n 0 dc 0.6 ac 0
vss avss 0 dc 0 ac 0
{bottoms}

.control
set num_threads=1
echo "# port farads" > couplings.txt
{''.join(runs)}quit
.endc"""


LATE_BITS = (8, 7, 6, 5)


def late_deck():
    """The late block alone with its join gates closed: each top plate carries AC in turn, and
    the current into each bottom-plate source is that bit's late weight, taken through the gates."""
    bottoms = [f"{side}{bit}" for side in "pn" for bit in LATE_BITS]
    sources = ["vtp", "vtn"] + [f"vb{name}" for name in bottoms]
    runs = coupling_runs(sources, "late_couplings.txt")
    return f"""
{draw_blocks(("xgatep_draw", "sample_tg"), ("xgaten_draw", "sample_tg"), ("xarray_draw", "cdac"),
             ("xdriver_draw", "cdac_driver"), ("xcomparator_draw", "comparator"), ("xlatch_draw", "sr_latch"),
             gate_supply="avdd")}

* LATE BLOCK UNDER TEST, JOIN GATES CLOSED
xlate low top_p top_n late_p late_n {' '.join("b" + name for name in bottoms)} avdd 0 late_join

* EVERY PORT HELD BY ITS OWN SOURCE
vsupply avdd 0 {{vdd}}
vlow low 0 0
vtp top_p 0 dc 0.6 ac 1
vtn top_n 0 dc 0.6 ac 0
{chr(10).join(f"vb{name} b{name} 0 dc {{vref}} ac 0" for name in bottoms)}

.control
set num_threads=1
echo "# port farads" > late_couplings.txt
{''.join(runs)}quit
.endc"""


def read_late_couplings(path):
    """{(side, source): farads} of the late deck, every side and source present."""
    sources = ["vtp", "vtn"] + [f"vb{side}{bit}" for side in "pn" for bit in LATE_BITS]
    couplings = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise CharacterizeError(f"cannot read {path}: {error}") from None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            value = float(words[2]) if len(words) == 3 else float("nan")
        except ValueError:
            value = float("nan")
        if words[0] not in ("p", "n") or words[1] not in sources or not value >= 0:
            raise CharacterizeError(f"unexpected line in {path}: {line!r}")
        couplings[(words[0], words[1])] = value
    missing = [f"{side} {source}" for side in "pn" for source in sources if (side, source) not in couplings]
    if missing:
        raise CharacterizeError(f"{path} lacks {', '.join(missing)}")
    return couplings


def core_deck(vdd):
    runs = []
    for level in CORE_LEVELS:
        tag = f"{round(level * 1000)}"
        for side, on, off in (("p", "vcore_p", "vcore_n"), ("n", "vcore_n", "vcore_p")):
            runs.append(f"""alter vcore_p dc = {level}
alter vcore_n dc = {level}
alter @{on}[acmag] = 1
alter @{off}[acmag] = 0
alter vdelayed dc = 0
ac lin 1 10k 10k
let total_{side}_{tag} = -imag(i({on})) / (2 * pi * 10k)
let coupling_{side}_{tag} = imag(i({off})) / (2 * pi * 10k)
print total_{side}_{tag} coupling_{side}_{tag}
alter vdelayed dc = {vdd}
ac lin 1 10k 10k
let sampled_{side}_{tag} = -imag(i({on})) / (2 * pi * 10k)
print sampled_{side}_{tag}
""")
    return f"""
{core_line()}

* HOLDING, COMPARATOR IN RESET, BOTTOM PLATES AT VREF
vsupply avdd 0 {{vdd}}
vreference vref 0 dc {{vref}} ac 0
vtrack track 0 0
vclock cmp_clk 0 {{vdd}}
vinp vinp 0 {INPUT_CM}
vinn vinn 0 {INPUT_CM}
vlow low 0 0

* One plate carries AC at a time, the other is held, so each run gives a whole plate's
* capacitance and its coupling to the other plate. Only the imaginary part is read, because
* the off gates leak at the hot corners. track_d of the late block is forced high for the
* sampled runs, which opens the join gates as at the sampling instant, and low for the
* joined runs, as track itself leaves it.
vcore_p xcore.top_p 0 dc 0.6 ac 1
vcore_n xcore.top_n 0 dc 0.6 ac 0
vdelayed xcore.xlate.track_d 0 dc 0

.control
set num_threads=1
{''.join(runs)}quit
.endc"""


def capacitances(couplings, late, core):
    """Weights and cross couplings from the array and the late block alone, cpn, cfixed and the
    late node's capacitance from sar_core.

    A bit's weight is its main weight plus its late weight, which joins the top plate after the
    sampling instant. cpn is taken in sar_core because the comparator in reset couples the
    plates beyond the array. cfixed is the mean over the two levels of what remains of each
    joined plate's whole capacitance once the switched and coupled parts are taken off, and
    c_late what the plate gains when the late node joins it.
    """
    weight = {side: [couplings[(side, f"vb{side}{bit}")] for bit in range(BITS - 1, -1, -1)] for side in "pn"}
    cross = {side: [couplings[(side, f"vb{other}{bit}")] for bit in range(BITS - 1, -1, -1)]
             for side, other in (("p", "n"), ("n", "p"))}
    for side, other in (("p", "n"), ("n", "p")):
        for bit in LATE_BITS:
            weight[side][BITS - 1 - bit] += late[(side, f"vb{side}{bit}")]
            cross[side][BITS - 1 - bit] += late[(side, f"vb{other}{bit}")]
    tags = [f"{round(level * 1000)}" for level in CORE_LEVELS]
    try:
        cpn = float(np.mean([core[f"coupling_{side}_{tag}"] for side in "pn" for tag in tags]))
        total = {side: float(np.mean([core[f"total_{side}_{tag}"] for tag in tags])) for side in "pn"}
        sampled = {side: float(np.mean([core[f"sampled_{side}_{tag}"] for tag in tags])) for side in "pn"}
    except KeyError as missing:
        raise CharacterizeError(f"the core capacitance run lacks {missing}") from None
    for side in "pn":
        if not all(value > 0 for value in weight[side]):
            raise CharacterizeError(f"a {side} bit has no capacitance to its top plate")
    cfixed = {side: total[side] - sum(weight[side]) - sum(cross[side]) - cpn for side in "pn"}
    c_late = {side: total[side] - sampled[side] for side in "pn"}
    for side in "pn":
        if not cfixed[side] > 0:
            raise CharacterizeError(f"cfixed of {side} is {cfixed[side]:.4g} F, not positive")
        if not 0 < c_late[side] < cfixed[side]:
            raise CharacterizeError(f"c_late of {side} is {c_late[side]:.4g} F, outside 0 to cfixed")
    return weight, cross, cpn, cfixed, total, c_late


# DAC SETTLING

BIT_DOWN = 30e-9
BIT_UP = 230e-9
SETTLE_WINDOW = 190e-9


def dac_deck():
    down, up = BIT_DOWN * 1e9, BIT_UP * 1e9
    dp = "dp8 " + " ".join(["low"] * (BITS - 1))
    dn = "dn8 " + " ".join(["low"] * (BITS - 1))
    return f"""
{core_line(dp=dp, dn=dn)}

{FRONT_SOURCES}
* BOUNDARY CELLS
* The plates are sampled at 10 ns and float from then on, so a plate settles through the
* drivers and the array alone. Bit 8 of both sides is pulled down and, 200 ns later, back up
* to vref. The other bits hold still and are tied low directly.
vlogic_track logic_track 0 pwl(0 {{vdd}} 10n {{vdd}} 10.2n 0)
xbuffer_track track logic_track dvdd dvdd 0 sg13g2_nand2b_2
xbuffer_clock cmp_clk dvdd dvdd dvdd 0 sg13g2_nand2b_2
vlogic_bit logic_bit 0 pwl(0 0 {down:.1f}n 0 {down + 0.2:.1f}n {{vdd}} {up:.1f}n {{vdd}} {up + 0.2:.1f}n 0)
xbuffer_dp8 dp8 logic_bit dvdd 0 sg13g2_buf_2
xbuffer_dn8 dn8 logic_bit dvdd 0 sg13g2_buf_2

.save v(xcore.top_p) v(xcore.top_n) v(dp8) v(dn8)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n {(BIT_UP + SETTLE_WINDOW + 10e-9) * 1e9:.1f}n 0 5n
wrdata dac_settling.txt v(xcore.top_p) v(xcore.top_n) v(dp8) v(dn8)
quit
.endc"""


def settling_tau(times, signal, start, stop):
    """Time constant of the settling tail between start and stop.

    The final value is the signal at stop, and the tail is timed from the last time the error
    exceeds 10% of the step to the last time it exceeds 1%, which is ln 10 time constants.
    Overshoot and the driver's slewing before the tail do not enter.
    """
    times = np.asarray(times, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not times[0] <= start < stop <= times[-1]:
        raise CharacterizeError("the settling window lies outside the run")
    inside = (times >= start) & (times <= stop)
    t = times[inside]
    final = np.interp(stop, times, signal)
    step = np.interp(start, times, signal) - final
    if abs(step) < 1e-3:
        raise CharacterizeError(f"the top plate moved {step * 1e3:.3g} mV, not a bit step")
    error = np.abs(np.interp(t, times, signal) - final) / abs(step)

    def last_above(level):
        above = np.nonzero(error > level)[0]
        if len(above) == 0 or above[-1] + 1 >= len(t):
            raise CharacterizeError(f"the top plate is not within {level:.0%} of its final value in the window")
        k = above[-1]
        return t[k] + (error[k] - level) * (t[k + 1] - t[k]) / (error[k] - error[k + 1])

    late = last_above(0.01)
    tau = (late - last_above(0.1)) / math.log(10)
    if not tau > 0:
        raise CharacterizeError("the settling tail does not fall")
    # The final value is only as good as the time left after the 1% point.
    if stop - late < 5 * tau:
        raise CharacterizeError(f"the top plate has not settled {stop - start:.3g} s after the edge (tau {tau:.3g} s)")
    return tau


def dac_taus(table, vdd):
    """Pull-down and pull-up time constants, each the slower of the two sides."""
    taus = {"down": [], "up": []}
    for side in "pn":
        time_axis = waveforms.column(table, "time")
        drive = waveforms.column(table, f"d{side}8")
        rises = waveforms.crossings(time_axis, drive, vdd / 2, rising=True)
        falls = waveforms.crossings(time_axis, drive, vdd / 2, rising=False)
        if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0]:
            raise CharacterizeError(f"bit 8 of side {side} did not switch down and up once")
        plate = waveforms.column(table, f"xcore.top_{side}")
        taus["down"].append(settling_tau(time_axis, plate, rises[0], rises[0] + SETTLE_WINDOW))
        taus["up"].append(settling_tau(time_axis, plate, falls[0], falls[0] + SETTLE_WINDOW))
    return max(taus["down"]), max(taus["up"])


# COMPARATOR OFFSET AND DECISION DELAY

STROBE = 10e-9
DECISION_READ = 200e-9


def comparator_front(ctop, clock_source, plate_sources, plate_resistor="100k"):
    """Comparator and SR latch with the converter's wires and loads, behind draw-only blocks."""
    return f"""
{draw_blocks(("xgatep_draw", "sample_tg"), ("xgaten_draw", "sample_tg"), ("xarray_draw", "cdac"),
             ("xdriver_draw", "cdac_driver"), gate_supply="avdd")}

* COMPARATOR, LATCH AND LATE BLOCK, WIRES AS IN SAR_CORE
* The join gates stay closed, so the comparator sees the plates through them as it does from
* decision 9 on.
xcomparator late_p late_n cmp_clk outp outn avdd 0 comparator
xlatch outp outn cmp avdd 0 sr_latch
xlate joined top_p top_n late_p late_n bottom bottom bottom bottom bottom bottom bottom bottom avdd 0 late_join
vjoined joined 0 0
vbottom bottom 0 {{vref}}
xwire_comparator_p late_p 0 cparasitic c=1.5f
xwire_comparator_n late_n 0 cparasitic c=1.5f
xwire_cmp_clk cmp_clk 0 cparasitic c=5f
xwire_outp outp 0 cparasitic c=1f
xwire_outn outn 0 cparasitic c=1f
xwire_cmp cmp 0 cparasitic c=3f

* SUPPLIES
vanalog avdd 0 {{vdd}}
vdigital dvdd 0 {{vdd}}

* TOP PLATES
* Each plate carries the capacitance that sar_core samples at this corner, its wires
* included. The resistor sets the plate in the operating point and leaves it floating
* through a decision.
{plate_sources}
rplate_p sourcep top_p {plate_resistor}
rplate_n sourcen top_n {plate_resistor}
cplate_p top_p 0 {ctop['p']:.6e}
cplate_n top_n 0 {ctop['n']:.6e}

* CLOCK THROUGH THE BOUNDARY CELL, AND THE LOGIC INPUT THAT CMP DRIVES
vlogic_clock logic_clock 0 {clock_source}
xbuffer_clock cmp_clk logic_clock dvdd dvdd 0 sg13g2_nand2b_2
xinput_cmp cmp_n cmp dvdd dvdd 0 sg13g2_nand2_1
"""


def offset_deck(setting, ctop):
    half = setting.vdd / 2
    edge = STROBE * 1e9
    read = (STROBE + DECISION_READ) * 1e9
    levels = "\n".join(f"let levels[{k}] = {level}" for k, level in enumerate(OFFSET_CM))
    delays = []
    for step in DELAY_STEPS:
        delays.append(f"""let plus = {OFFSET_CM[0]} + (const.found[0] + {step}) / 2
let minus = {OFFSET_CM[0]} - (const.found[0] + {step}) / 2
alter vsourcep dc = $&plus
alter vsourcen dc = $&minus
tran 0.1n {read + READ_MARGIN_NS:.1f}n 0 0.5n
let clock_edge = {MISS}
let decided = {MISS}
meas tran clock_edge when v(cmp_clk)={half} fall=1
meas tran decided when v(cmp)={half} rise=1
let delay_step = {step}
let delay = decided - clock_edge
print delay_step delay
destroy all
""")
    sources = f"vsourcep sourcep 0 dc {INPUT_CM}\nvsourcen sourcen 0 dc {INPUT_CM}"
    clock = f"pwl(0 {{vdd}} {edge:.1f}n {{vdd}} {edge + 0.2:.1f}n 0)"
    return comparator_front(ctop, clock, sources) + f"""
* The comparator nodes hold a few femtofarads, far below the default charge tolerance, which
* would let decisions under about 1.5 mV follow the step control instead of the input.
.option chgtol=1e-16

* Every pass starts with cmp low, because the operating point leaves the latch metastable.
.ic v(xlatch.qt)=0 v(xlatch.qb)={{vdd}}

.save cmp cmp_clk outp outn
.control
set num_threads=1

* SEARCH PER COMMON MODE
* A bracket around the last offset is checked at both ends and widened eightfold until
* the decision flips inside it, then halved down to the resolution. cmp high means the
* input is above the offset. Vectors that outlive a pass are kept in the const plot.
setplot const
let levels = vector(4)
{levels}
let found = vector(4)
let level = 0
let cm = 0
let center = 0
let span = {FIRST_SPAN}
let lo = 0
let hi = 0
let step = 0
let test = 0
let phase = 0
let known_hi = 0
let decision = 0
let pass = 0
while const.level < 4
  let const.cm = const.levels[const.level]
  let const.lo = const.center - const.span
  let const.hi = const.center + const.span
  let const.step = const.span
  let const.test = const.lo
  let const.phase = 0
  let const.known_hi = 0
  let const.pass = 0
  while const.phase < 3
    let plus = const.cm + const.test / 2
    let minus = const.cm - const.test / 2
    alter vsourcep dc = $&plus
    alter vsourcen dc = $&minus
    tran 0.1n {read + READ_MARGIN_NS:.1f}n 0 2n
    let level_read = {MISS}
    let swing_read = {MISS}
    meas tran level_read find v(cmp) at={read:.1f}n
    let swing = v(outp) - v(outn)
    meas tran swing_read find swing at={read:.1f}n
    let const.decision = 0
    if level_read > {half}
      let const.decision = 1
    end
    let pass_cm = const.cm
    let pass_test = const.test
    let pass_decision = const.decision
    let pass_level = level_read
    let pass_swing = swing_read
    print pass_cm pass_test pass_decision pass_level pass_swing
    destroy all
    if const.phase eq 0
      if const.decision eq 0
        let const.phase = 1
        let const.test = const.hi
        if const.known_hi eq 1
          let const.phase = 2
          let const.test = (const.lo + const.hi) / 2
        end
      else
        if const.lo < -{SEARCH_LIMIT - 1e-9}
          let const.phase = 4
        end
        let const.hi = const.lo
        let const.known_hi = 1
        let const.step = const.step * 8
        let const.lo = const.lo - const.step
        if const.lo < -{SEARCH_LIMIT}
          let const.lo = -{SEARCH_LIMIT}
        end
        let const.test = const.lo
      end
    else
      if const.phase eq 1
        if const.decision eq 1
          let const.phase = 2
          let const.test = (const.lo + const.hi) / 2
        else
          if const.hi > {SEARCH_LIMIT - 1e-9}
            let const.phase = 4
          end
          let const.lo = const.hi
          let const.step = const.step * 8
          let const.hi = const.hi + const.step
          if const.hi > {SEARCH_LIMIT}
            let const.hi = {SEARCH_LIMIT}
          end
          let const.test = const.hi
        end
      else
        if const.decision eq 1
          let const.hi = const.test
        else
          let const.lo = const.test
        end
        if const.hi - const.lo < {RESOLUTION}
          let const.phase = 3
        else
          let const.test = (const.lo + const.hi) / 2
        end
      end
    end
    let const.pass = const.pass + 1
    if const.pass > {SEARCH_PASSES}
      let const.phase = 4
    end
  end
  if const.phase > 3
    echo "search stopped at $&const.cm V: pinned at the range or out of passes"
    break
  end
  let const.found[const.level] = (const.lo + const.hi) / 2
  let const.center = const.found[const.level]
  let const.span = {NEXT_SPAN}
  let const.level = const.level + 1
end

* DECISION DELAY AT 0.6 V
{''.join(delays)}quit
.endc"""


def offsets_from_passes(rows):
    """Offset at each common mode from the search passes (cm, test, decision, ...).

    Each offset is the middle of the gap between the highest input read low and the lowest
    read high. The decisions must split cleanly there, and the gap must be within the resolution.
    """
    offsets = []
    for cm in OFFSET_CM:
        passes = [(row[1], row[2]) for row in rows if abs(row[0] - cm) < 1e-6]
        low = [test for test, decision in passes if decision < 0.5]
        high = [test for test, decision in passes if decision >= 0.5]
        if not low or not high:
            raise CharacterizeError(f"the offset search at {cm} V found no flip within +/-{SEARCH_LIMIT} V")
        below, above = max(low), min(high)
        if not below < above:
            raise CharacterizeError(f"the decisions at {cm} V are not monotonic: low up to {below:.6g} V, "
                                    f"high from {above:.6g} V")
        if above - below > RESOLUTION * (1 + 1e-6):
            raise CharacterizeError(f"the offset at {cm} V is bracketed only to {(above - below) * 1e6:.3g} uV")
        offsets.append((below + above) / 2)
    return offsets


def decision_delays(rows):
    """Delay 10 mV beyond the offset, and the regeneration time constant from the 1 mV delay."""
    delays = {round(row[0], 6): row[1] for row in rows}
    try:
        fast, slow = delays[round(DELAY_STEPS[0], 6)], delays[round(DELAY_STEPS[1], 6)]
    except KeyError:
        raise CharacterizeError("the delay runs are missing") from None
    if not 0 < fast < slow:
        raise CharacterizeError(f"delays {fast:.4g} s at 10 mV and {slow:.4g} s at 1 mV are not in order")
    return fast, (slow - fast) / math.log(DELAY_STEPS[0] / DELAY_STEPS[1])


# COMPARATOR NOISE

NOISE_FIRST = 20e-9
NOISE_PERIOD = 416.7e-9


def noise_deck(setting, ctop, offset):
    period = NOISE_PERIOD * 1e9
    first = NOISE_FIRST * 1e9
    stop = first + period + 60
    clock = f"pulse({{hold > 0.5 ? 0 : vdd}} 0 {first:.1f}n 1n 1n {period / 2 - 1:.2f}n {period:.1f}n)"
    # The input sits at the offset, so that the pair is balanced, and the plate resistors are
    # noiseless, so that only the comparator is counted.
    sources = (f"vsourcep sourcep 0 dc {{vcm + {offset:.9e} / 2}} ac 1\n"
               f"vsourcen sourcen 0 dc {{vcm - {offset:.9e} / 2}}")
    text = comparator_front(ctop, clock, sources, "r=100k noisy=0")
    return f""".param vcm={OFFSET_CM[-1]} hold=0
.param hold_ip=0 hold_in=0 hold_outp=0 hold_outn=0
{text}
* HOLD NETWORK
* Open in the transient, a short in the noise run. The held current is read as a voltage,
* 1 V per A.
rhold_ip xcomparator.ip hold_ip_node r='hold > 0.5 ? 1m : 1T' noisy=0
rhold_in xcomparator.in hold_in_node r='hold > 0.5 ? 1m : 1T' noisy=0
rhold_outp outp hold_outp_node r='hold > 0.5 ? 1m : 1T' noisy=0
rhold_outn outn hold_outn_node r='hold > 0.5 ? 1m : 1T' noisy=0
vhold_ip hold_ip_node 0 {{hold_ip}}
vhold_in hold_in_node 0 {{hold_in}}
vhold_outp hold_outp_node 0 {{hold_outp}}
vhold_outn hold_outn_node 0 {{hold_outn}}
hsense_p np 0 vhold_ip 1
hsense_n nn 0 vhold_in 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* TRANSIENT AT THE CORNER, SECOND STROBE
save cmp_clk xcomparator.ip xcomparator.in outp outn xcomparator.tail
tran 20p {stop:.1f}n 0 0.5n
let half = {setting.vdd / 2}
let ocm = (v(outp) + v(outn)) / 2
let lth = {setting.vdd / 10}
let tfall = {MISS}
let tend = {MISS}
meas tran tfall when v(cmp_clk)=$&half fall=2
meas tran tend when ocm=$&lth rise=1 td=$&tfall
let tint = tend - tfall
let tmid = tfall + tint / 2
meas tran vipm find v(xcomparator.ip) at=$&tmid
meas tran vinm find v(xcomparator.in) at=$&tmid
meas tran vopm find v(outp) at=$&tmid
meas tran vonm find v(outn) at=$&tmid
meas tran vtailm find v(xcomparator.tail) at=$&tmid
let vhold = (vipm + vinm) / 2

* NOISE AT THE HELD POINT
alterparam hold = 1
alterparam hold_ip = $&vhold
alterparam hold_in = $&vhold
alterparam hold_outp = $&vopm
alterparam hold_outn = $&vonm
reset
op
let vtail_op = v(xcomparator.tail)
noise v(np,nn) vsourcep dec 40 1k 1T

* PAIR AT THE HELD POINT, FROM ITS NODES
setplot op1
ac lin 1 1k 1k
let gmp = abs(real(i(vhold_ip)) - real(i(vhold_in)))
set gmp_value = $&gmp
alter @vsourcep[acmag] = 0
alter @vsourcen[acmag] = 1
ac lin 1 1k 1k
let gmn = abs(real(i(vhold_ip)) - real(i(vhold_in)))
set gmn_value = $&gmn
alter @vsourcen[acmag] = 0
alter @vhold_ip[acmag] = 1
ac lin 1 1k 1k
let gdsp = abs(real(i(vhold_ip)))
set gdsp_value = $&gdsp
alter @vhold_ip[acmag] = 0
alter @vhold_in[acmag] = 1
ac lin 1 1k 1k
let gdsn = abs(real(i(vhold_in)))
set gdsn_value = $&gdsn
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
setplot op1
let tint = tran1.tint
let vtail_tran = tran1.vtailm
let gmp = $gmp_value
let gmn = $gmn_value
let gdsp = $gdsp_value
let gdsn = $gdsn_value
wrdata noise_point.txt tint vtail_tran vtail_op gmp gmn gdsp gdsn
quit
.endc"""


def pair_gm(point):
    """Differential gm of the input pair at the held point, checked by the comparator_noise bench.

    That bench refuses a pair whose two gm differ by more than 1%, which guards it against a
    latched point. A comparator with a sizing slip has such a pair and must still be measured,
    so its bias and saturation are checked without the match, and the noise is referred to
    the mean gm, the transconductance of a differential input.
    """
    try:
        return comparator_noise.check_point(point)
    except comparator_noise.NoiseError:
        return comparator_noise.check_point(point, matched=False)


def noise_estimate(folder, log_text):
    """Input-referred noise from the held run, with gm and the gm ratio of the pair.

    The input sits at this sample's offset, which balances the pair under mismatch.
    """
    try:
        if "transient op" in log_text.lower() or "optran" in log_text.lower():
            raise CharacterizeError("the noise run found an operating point by transient")
        table = comparator_noise.read_table(os.path.join(folder, "noise_point.txt"))
        point = {name: float(values[0]) for name, values in table.items()}
        missing = [name for name in comparator_noise.POINT_NAMES if name not in point]
        if missing:
            raise CharacterizeError(f"noise_point.txt lacks {', '.join(missing)}")
        gm = pair_gm(point)
        spectrum = comparator_noise.read_table(os.path.join(folder, "noise_spectrum.txt"))
        if "frequency" not in spectrum or "onoise_spectrum" not in spectrum:
            raise CharacterizeError("noise_spectrum.txt lacks frequency or onoise_spectrum")
        sigma = comparator_noise.input_noise(spectrum["frequency"], spectrum["onoise_spectrum"], point["tint"], gm)
    except comparator_noise.NoiseError as error:
        raise CharacterizeError(f"noise: {error}") from None
    return sigma, gm, point["gmn"] / point["gmp"]


# PARAMETER FILE

def format_params(params):
    lines = ["# Model parameters from the block runs of model/characterize.py"]
    for key, count in PARAM_KEYS:
        if key not in params:
            raise CharacterizeError(f"no value for {key}")
        values = params[key]
        if key == "corner":
            if not isinstance(values, str) or not values.split() or len(values.split()) != 1:
                raise CharacterizeError("the corner must be one word")
            lines.append(f"corner {values}")
            continue
        values = list(np.atleast_1d(np.asarray(values, dtype=float)))
        if len(values) != count:
            raise CharacterizeError(f"{key} has {len(values)} values, not {count}")
        if not all(math.isfinite(value) for value in values):
            raise CharacterizeError(f"{key} holds a value that is not finite")
        lines.append(f"{key} " + " ".join(f"{value:.9g}" for value in values))
    return "\n".join(lines) + "\n"


def read_params(path):
    """The parameter file back, as the model's own reader takes it."""
    try:
        return parameters.read(str(path))
    except parameters.ParameterError as error:
        raise CharacterizeError(str(error)) from None


# MAIN RUNS

def characterize(setting, params_path):
    figures = {}

    # CAPACITANCES
    run_deck(setting, "array", "characterize array: capacitance matrix of the extracted array", array_deck())
    couplings = dac_weights.read_couplings(os.path.join(setting.folder, "couplings.txt"))
    run_deck(setting, "late", "characterize late: late weights through the join gates", late_deck())
    late = read_late_couplings(os.path.join(setting.folder, "late_couplings.txt"))
    log = run_deck(setting, "core_cap", "characterize core_cap: whole top-plate capacitance of sar_core holding",
                   core_deck(setting.vdd))
    names = [f"{kind}_{side}_{round(level * 1000)}" for level in CORE_LEVELS for side in "pn"
             for kind in ("total", "coupling", "sampled")]
    core = dict(zip(names, printed(log, *names)))
    weight, cross, cpn, cfixed, total, c_late = capacitances(couplings, late, core)

    # The comparator decks hold the late block and the comparator themselves, so their plates
    # carry what sar_core samples.
    ctop = {side: total[side] - c_late[side] for side in "pn"}

    # GATES
    run_deck(setting, "ron", "characterize ron: on-resistance of both sampling gates", ron_deck())
    plus = waveforms.read_wrdata(os.path.join(setting.folder, "ron_plus.txt"))
    minus = waveforms.read_wrdata(os.path.join(setting.folder, "ron_minus.txt"))
    ron_p, ron_n = ron_from_sweeps(plus, minus)
    # The kit's isolbox diodes can stop a held run with timestep too small just after the track
    # edge at some seeds. Such a run is repeated once with a ten times shorter largest step,
    # which took 97 s instead of 22 s where it was needed.
    title = "characterize held: top plate after the sampling edge against input"
    try:
        log = run_deck(setting, "held", title, held_deck())
        figures["held_repeated"] = 0
    except CharacterizeError as error:
        if "timestep too small" not in str(error).lower():
            raise
        log = run_deck(setting, "held_fine", title, held_deck(max_step_ns=1))
        figures["held_repeated"] = 1
    held_p, held_n, drift = held_errors(echoed_rows(log, "held", 6))

    # DAC SETTLING
    run_deck(setting, "dac", "characterize dac: settling of bit 8 into the extracted array", dac_deck())
    tau_down, tau_up = dac_taus(waveforms.read_wrdata(os.path.join(setting.folder, "dac_settling.txt")), setting.vdd)

    # COMPARATOR
    log = run_deck(setting, "offset", "characterize offset: comparator offset against common mode and its delay",
                   offset_deck(setting, ctop))
    offsets = offsets_from_passes(printed_rows(log, *PASS_NAMES))
    delay, regen = decision_delays(printed_rows(log, "delay_step", "delay"))
    log = run_deck(setting, "noise", "characterize noise: comparator noise at 0.2 V common mode, held .noise run",
                   noise_deck(setting, ctop, offsets[-1]))
    noise, gm, ratio = noise_estimate(setting.folder, log)

    params = {
        "corner": setting.corner, "seed": setting.seed, "temp_c": setting.temp, "vdd_v": setting.vdd,
        "vref_v": setting.vref, "r_source_ohm": R_SOURCE, "gate_v": GATE_V,
        "ron_p_ohm": ron_p, "ron_n_ohm": ron_n, "held_p_v": held_p, "held_n_v": held_n,
        "weight_p_f": weight["p"], "weight_n_f": weight["n"], "cross_p_f": cross["p"], "cross_n_f": cross["n"],
        "cfixed_p_f": cfixed["p"], "cfixed_n_f": cfixed["n"], "cpn_f": cpn,
        "c_late_p_f": c_late["p"], "c_late_n_f": c_late["n"],
        "dac_tau_down_s": tau_down, "dac_tau_up_s": tau_up,
        "offset_cm_v": OFFSET_CM, "offset_v": offsets, "noise_v": noise,
        "cmp_delay_s": delay, "cmp_regen_s": regen,
    }
    text = format_params(params)
    with open(params_path, "w") as handle:
        handle.write(text)
    read_params(params_path)

    figures["ron_max_kohm"] = max(max(ron_p), max(ron_n)) / 1e3
    figures["ron_min_kohm"] = min(min(ron_p), min(ron_n)) / 1e3
    figures["held_error_max_mv"] = max(abs(value) for value in held_p + held_n) * 1e3
    figures["held_drift_max_uv"] = drift * 1e6
    figures["ctot_p_pf"] = sum(weight["p"]) * 512 / 511 * 1e12
    figures["cfixed_p_ff"] = cfixed["p"] * 1e15
    figures["cfixed_n_ff"] = cfixed["n"] * 1e15
    figures["cpn_ff"] = cpn * 1e15
    figures["c_late_p_ff"] = c_late["p"] * 1e15
    figures["late_weight_p8_ff"] = late[("p", "vbp8")] * 1e15
    figures["dac_tau_down_ns"] = tau_down * 1e9
    figures["dac_tau_up_ns"] = tau_up * 1e9
    for cm, offset in zip(OFFSET_CM, offsets):
        figures[f"offset_{round(cm * 1000)}_mv"] = offset * 1e3
    figures["offset_drift_mv"] = (offsets[-1] - offsets[0]) * 1e3
    figures["noise_mv"] = noise * 1e3
    figures["noise_gm_us"] = gm * 1e6
    figures["noise_gm_ratio"] = ratio
    figures["cmp_delay_ns"] = delay * 1e9
    figures["cmp_regen_ns"] = regen * 1e9
    return figures


def slots4_deck(folder):
    """The body of benches/slots4.sp with its includes made absolute or inlined, and its title."""
    with open(SLOTS4_DECK) as handle:
        lines = handle.read().splitlines()
    body = []
    for line in lines[1:]:
        if re.match(r"\s*\.include\s", line, re.IGNORECASE):
            name = line.split()[1]
            path = os.path.normpath(os.path.join(os.path.dirname(SLOTS4_DECK), name))
            if name.endswith(".inc"):
                # the run shared by the four-slot decks, inlined so that the deck stands alone
                with open(path) as handle:
                    line = handle.read().rstrip("\n")
            else:
                line = f".include {path}"
        elif re.match(r"\s*\.end\s*$", line, re.IGNORECASE):
            continue
        body.append(line)
    text = "\n".join(body).replace("$ROOT", ROOT)

    # The converter's level above names the co-simulation library by $ROOT, which signoff
    # fills in only for its own decks, so a filled-in copy is included in its place.
    spice = os.path.join(ROOT, "spice", "ortolan_slot.spice")
    with open(spice) as handle:
        converter = handle.read().replace("$ROOT", ROOT)
    local = os.path.join(folder, "ortolan_slot.spice")
    with open(local, "w") as handle:
        handle.write(converter)
    text = text.replace(f".include {spice}", f".include {local}")
    if f".include {local}" not in text:
        raise CharacterizeError("benches/slots4.sp no longer includes spice/ortolan_slot.spice")
    return lines[0], text


def run_slots4(setting, codes_path):
    """The transistor four-slot run at this corner, and its kept codes with antenna and tag."""
    title, body = slots4_deck(setting.folder)
    run_deck(setting, "slots4", f"characterize slots4: {title}", body)
    try:
        table = waveforms.read_wrdata(os.path.join(setting.folder, "slots4.txt"))
        result = slots4.analyse(table, setting.vdd, setting.vref)
    except waveforms.WaveformError as error:
        raise CharacterizeError(f"slots4: {error}") from None
    return write_codes(codes_path, result)


def write_codes(path, result):
    kept = result["kept"][:slots4.ANTENNAS]
    if len(kept) < slots4.ANTENNAS or any(entry["antenna"] is None for entry in kept):
        raise CharacterizeError(f"the four-slot run kept {len(kept)} codes with a known antenna, not four")
    with open(path, "w") as handle:
        handle.write("# kept codes of the transistor four-slot run\n")
        for entry in kept:
            handle.write(f"antenna={entry['antenna']} tag={entry['tag']} code={entry['code']}\n")
    return {f"code_ant{entry['antenna']}": entry["code"] for entry in kept} | {
        name: result[name] for name in ("code_error_lsb", "tag_errors", "sequence_errors")}


def main(argv):
    slots = len(argv) == 3 and argv[1] == "--slots4"
    if not (slots or len(argv) == 2) or argv[-1].startswith("-"):
        print("usage: characterize.py PARAMS_FILE | --slots4 CODES_FILE", file=sys.stderr)
        return 2
    try:
        setting = Setting(os.environ)
        figures = run_slots4(setting, argv[2]) if slots else characterize(setting, argv[1])
    except (CharacterizeError, OSError, ValueError) as error:
        print(f"characterize: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, seconds in setting.times.items():
        print(f"run {name}: {seconds:.1f} s of one core")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
