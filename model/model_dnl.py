"""Bench model_dnl: DNL and INL of the model by code density, with this sample's array and comparator."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import density  # noqa: E402
import parameters  # noqa: E402
import runs  # noqa: E402
import spectrum  # noqa: E402

HITS = 128           # kept codes a code on average, so that noise moves the DNL by under 0.1 LSB
FULL_SCALE_V = 0.8   # differential, either sign
OVERDRIVE_V = 0.02
STEP_NS = 25         # the ramp moves 12 nV in a tracking window, so a coarse step tracks it exactly


def main():
    try:
        folder = runs.run_folder()
        params = runs.characterize(folder)

        # The ramp overdrives both ends of the range as the comparator's offset has shifted it.
        span = FULL_SCALE_V + OVERDRIVE_V + max(abs(value) for value in parameters.read(params)["offset_v"])
        kept = int(HITS * density.CODES * span / FULL_SCALE_V)
        runs.figure("ramp_span_v", span)
        path = runs.model(folder, "ramp", params, "ramp", kept, extra=[f"+ramp_from={-span}", f"+ramp_to={span}",
                                                                     f"+track_step={STEP_NS}", f"+source_step={STEP_NS}"])
        codes = [code for _, code, _ in spectrum.read_kept(path)]
        dnl, inl = density.linearity(codes)
        runs.figure("dnl_lsb", density.worst(dnl))
        runs.figure("inl_lsb", density.worst(inl))
        runs.figure("missing_codes", int((dnl <= -1).sum()))
        with open(os.path.join(folder, "linearity.txt"), "w") as table:
            table.write("# code dnl_lsb inl_lsb (inl at the transition below the code)\n")
            for index, (step, level) in enumerate(zip(dnl, inl[:-1]), start=1):
                table.write(f"{index} {step:.5f} {level:.5f}\n")
    except (runs.RunError, parameters.ParameterError, density.DensityError, spectrum.SpectrumError, OSError) as error:
        print(f"model_dnl: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
