"""Bench model: agreement with the transistor four-slot run, and SNDR of a coherent tone per antenna."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import runs  # noqa: E402
import spectrum  # noqa: E402

SLOT_CODES = (961, 67, 602, 381)
RECORD = 4096   # samples per antenna
CYCLES = 1639   # coprime with the record: 10.004 kHz at 25 kS/s
DBFS = -1.0


def agreement(model_codes, transistor_codes):
    return max(abs(model_codes[antenna] - transistor_codes[antenna]) for antenna in range(4))


def model_slot_codes(path):
    codes = {}
    for tag, code, _ in spectrum.read_kept(path):
        codes.setdefault(tag, code)
    if sorted(codes) != [0, 1, 2, 3]:
        raise runs.RunError(f"{path}: kept codes of antennas {sorted(codes)}, not all four")
    return codes


def tone(folder, params, name, ideal=()):
    """SNDR of each antenna over its own record, and the worst of the four."""
    path = runs.model(folder, name, params, "sine", 4 * (RECORD + 1), ideal,
                      [f"+cycles={CYCLES}", f"+record={RECORD}", f"+dbfs={DBFS}"])
    records = spectrum.antenna_records(spectrum.read_kept(path), RECORD, skip=1, frame_ns=runs.FRAME_NS)
    return {antenna: spectrum.sndr_db(record, CYCLES) for antenna, record in records.items()}, records


def main():
    try:
        folder = runs.run_folder()
        params = runs.characterize(folder)

        # AGREEMENT WITH THE TRANSISTORS
        transistor = runs.transistor_slots(folder)
        modelled = model_slot_codes(runs.model(folder, "slots", params, "slots", 4))
        for antenna in range(4):
            runs.figure(f"model_code_ant{antenna}", modelled[antenna])
            runs.figure(f"transistor_code_ant{antenna}", transistor[antenna])
        runs.figure("agreement_lsb", agreement(modelled, transistor))

        # TONE PER ANTENNA
        per_antenna, records = tone(folder, params, "tone")
        for antenna, value in per_antenna.items():
            runs.figure(f"sndr_ant{antenna}_db", value)
        worst = min(per_antenna, key=per_antenna.get)
        runs.figure("sndr_db", per_antenna[worst])
        runs.figure("signal_dbfs", spectrum.signal_dbfs(records[worst], CYCLES))
        runs.figure("third_harmonic_dbc", spectrum.harmonic_dbc(records[worst], CYCLES, 3))

        # EACH ERROR TERM OFF
        for term in runs.ERROR_TERMS:
            without, _ = tone(folder, params, f"tone_ideal_{term}", (term,))
            runs.figure(f"sndr_ideal_{term}_db", min(without.values()))
        everything, _ = tone(folder, params, "tone_ideal_all", runs.ERROR_TERMS)
        runs.figure("sndr_ideal_all_db", min(everything.values()))
    except (runs.RunError, spectrum.SpectrumError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
