import os
import sys
from pathlib import Path

import numpy as np

from rosebay_droop.dc_codes import RecordError, code_at, read_record, rising_edges
from rosebay_droop.spectrum import SpectrumError, analyse, power_spectrum

SETTLING_CYCLES = 64
RECORD_LENGTH = 2048
OVERSAMPLING_RATIO = 16
LEVELS = 7


def output_samples(record, vdd):
    edges = rising_edges(record["time"], record["v(clk)"], vdd / 2)
    if len(edges) < SETTLING_CYCLES + RECORD_LENGTH:
        raise RecordError(f"{len(edges)} clock edges, expected {SETTLING_CYCLES + RECORD_LENGTH}")
    measured = edges[SETTLING_CYCLES:SETTLING_CYCLES + RECORD_LENGTH]
    codes = np.array([code_at(record, at, vdd) for at in measured], dtype=float)

    # code 0 to 7 as -1 to +1 of full scale
    return (2 * codes - LEVELS) / LEVELS


def analyse_record(path, vdd):
    samples = output_samples(read_record(path), vdd)
    return analyse(samples, RECORD_LENGTH // (2 * OVERSAMPLING_RATIO))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        samples = output_samples(read_record(folder / "sine_codes.txt"), vdd)
        figures = analyse(samples, RECORD_LENGTH // (2 * OVERSAMPLING_RATIO))
    except (KeyError, OSError, RecordError, SpectrumError) as error:
        print(f"sine_codes: {error}", file=sys.stderr)
        return 1

    power, _ = power_spectrum(samples, "blackman_harris")
    lines = ["bin power_dbfs"] + [f"{k} {10 * np.log10(max(2 * p, 1e-30)):.3f}" for k, p in enumerate(power)]
    (folder / "sine_spectrum.txt").write_text("\n".join(lines) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
