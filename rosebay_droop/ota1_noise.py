import math
import os
import sys
from pathlib import Path

RECORD = "ota1_noise.raw"

# Contributions are matched by hierarchy, so the sum holds for any device names inside ota1,
# including the renumbered devices of an extracted netlist.
AMPLIFIER = ".xint1.xamp."
INPUT_RESISTORS = (".xint1.xrinp.", ".xint1.xrinn.")
TOTALS = ("onoise_spectrum", "inoise_spectrum", "onoise_total", "inoise_total")


class RecordError(ValueError):
    pass


def read_spectra(path):
    """Every variable of an ASCII noise spectrum, as a list with one value for each frequency point."""
    lines = Path(path).read_text().splitlines()
    header = {}
    names = []
    values = []
    position = 0
    while position < len(lines):
        line = lines[position]
        position += 1
        if line.startswith("Variables:"):
            count = int(header.get("No. Variables", "0"))
            if count < 1:
                raise RecordError(f"{path}: no variables announced")
            for _ in range(count):
                if position >= len(lines):
                    raise RecordError(f"{path}: the variable list ends early")
                words = lines[position].split()
                position += 1
                if len(words) < 2:
                    raise RecordError(f"{path}: garbled variable line {lines[position - 1]!r}")
                names.append(words[1])
        elif line.startswith("Values:"):
            # ngspice puts a blank line after each frequency point
            for line in lines[position:]:
                words = line.split()
                if not words:
                    continue
                try:
                    values.append(float(words[-1]))
                except ValueError:
                    raise RecordError(f"{path}: not a number in {line.strip()!r}") from None
            break
        elif ":" in line:
            key, _, value = line.partition(":")
            header[key.strip()] = value.strip()
    if "Noise Spectral Density" not in header.get("Plotname", ""):
        raise RecordError(f"{path}: not a noise spectrum but {header.get('Plotname', 'no plot')!r}")
    if not names:
        raise RecordError(f"{path}: no variables")
    points = int(header.get("No. Points", "0"))
    if points < 1 or len(values) != points * len(names):
        raise RecordError(f"{path}: {len(values)} values for {points} points of {len(names)} variables")
    return {name: values[index::len(names)] for index, name in enumerate(names)}


def read_record(path):
    return {name: series[0] for name, series in read_spectra(path).items()}


def is_component(name, names):
    # ngspice lists each device's total and then its parts under the total's name, such as
    # ".id" and ".1overf" for a MOS or "_thermal" for a resistor; only totals are summed.
    return any(name[:end] in names for end in range(len(name)) if name[end] in "._")


def contribution_sum(record, patterns):
    names = {name for name in record if name.startswith("onoise") and name not in TOTALS}
    total = 0.0
    found = 0
    for name in names:
        if any(pattern in name for pattern in patterns) and not is_component(name, names):
            total += record[name] ** 2
            found += 1
    return total, found


def measure(record):
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in record:
            raise RecordError(f"{name} is missing")
    if record["onoise_spectrum"] <= 0 or record["inoise_spectrum"] <= 0:
        raise RecordError("the total noise is not positive")
    gain = record["onoise_spectrum"] / record["inoise_spectrum"]

    figures = {}
    for figure, patterns in (("ota1_noise_nv", (AMPLIFIER,)), ("rin_noise_nv", INPUT_RESISTORS)):
        total, found = contribution_sum(record, patterns)
        if found == 0 or total <= 0:
            raise RecordError(f"no noise contribution matches {', '.join(patterns)}")
        figures[figure] = 1e9 * math.sqrt(total) / gain
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = measure(read_record(folder / RECORD))
    except (OSError, RecordError) as error:
        print(f"ota1_noise: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
