import os
import sys
from pathlib import Path

import numpy as np

from rosebay_droop.replay import ReplayError, read_columns, rising_edges

CODE_LINES = [f"v(d{bit})" for bit in range(7)]

# vectors of the bias figures in the whole-modulator benches
DAC_CURRENTS = {
    "dac1_unit": "@m.xdut.xdac1.xu0_s0.msky130_fd_pr__nfet_01v8[id]",
    "dac1_return": "@m.xdut.xdac1.xret_p.msky130_fd_pr__pfet_01v8_lvt[id]",
    "dac2_unit": "@m.xdut.xdac2.xu0_s0.msky130_fd_pr__nfet_01v8[id]",
    "dac2_return": "@m.xdut.xdac2.xret_p.msky130_fd_pr__pfet_01v8_lvt[id]",
}
VCM = "v(xdut.vcm)"
VECTORS = (*DAC_CURRENTS.values(), VCM)

CURRENT_TOLERANCE = 1e-3
VCM_TOLERANCE_V = 0.5e-3

# The final value of each figure is its mean over the last cycles of the span. The cycle means of a
# settled DC conversion scatter by about 0.01 % (currents) and 0.1 mV (vcm) with the codes, well inside
# the tolerances, so 32 cycles are enough.
FINAL_CYCLES = 32

# A code bit must lie within 10% of a rail.
LOGIC_MARGIN = 0.1

# record of the mode change bench
MODE_CHANGE_RECORD = "wake_up_record.txt"


class WakeUpError(ValueError):
    pass


def cycle_means(time, values, edges):
    """Mean of a waveform over each clock cycle, from one rising edge to the next."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(values) != len(time):
        raise WakeUpError(f"{len(values)} values against {len(time)} times")
    if not np.all(np.isfinite(values)):
        raise WakeUpError("a value is not finite")
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)])
    return np.diff(np.interp(edges, time, integral)) / np.diff(edges)


def valid_codes(time, lines, edges, vdd):
    """Whether the code held at each edge has every bit at a logic level and is a thermometer code."""
    levels = np.array([np.interp(edges, time, line) / vdd for line in lines]).T
    logic = np.all((levels <= LOGIC_MARGIN) | (levels >= 1 - LOGIC_MARGIN), axis=1)
    bits = levels >= 0.5

    # d0 trips first, so a thermometer code never has a bit above a lower one that is low
    thermometer = np.all(bits[:, :-1] >= bits[:, 1:], axis=1)
    return logic & thermometer


def settled_from(within):
    """The first index from which every entry is true, or the length where the last is false."""
    outside = np.flatnonzero(~np.asarray(within, dtype=bool))
    return int(outside[-1]) + 1 if len(outside) else 0


def measure(record, vdd, first, cycles):
    """Cycles from the first clock edge of the span until every bias figure holds within its tolerance
    of its final value and every code is valid, each figure's own count beside it.

    The span is `cycles` clock cycles from rising edge `first`.
    """
    for name in ("time", "v(clk)", *CODE_LINES, *VECTORS):
        if name not in record:
            raise WakeUpError(f"the record has no {name}")
    if cycles < 2 * FINAL_CYCLES:
        raise WakeUpError(f"a span of {cycles} cycles is too short for a final value over {FINAL_CYCLES}")
    time = np.asarray(record["time"], dtype=float)
    edges = rising_edges(time, np.asarray(record["v(clk)"], dtype=float), vdd / 2)
    if len(edges) < first + cycles + 1:
        raise WakeUpError(f"{len(edges)} clock edges, expected {first + cycles + 1}")
    edges = edges[first:first + cycles + 1]

    counts = {}
    for name, vector in DAC_CURRENTS.items():
        means = cycle_means(time, record[vector], edges)
        final = means[-FINAL_CYCLES:].mean()
        if abs(final) < 1e-9:
            raise WakeUpError(f"{name} carries {final * 1e9:.3g} nA, no current")
        counts[name] = settled_from(np.abs(means - final) <= CURRENT_TOLERANCE * abs(final))
    means = cycle_means(time, record[VCM], edges)
    counts["vcm"] = settled_from(np.abs(means - means[-FINAL_CYCLES:].mean()) <= VCM_TOLERANCE_V)
    lines = [np.asarray(record[name], dtype=float) for name in CODE_LINES]
    counts["codes"] = settled_from(valid_codes(time, lines, edges[:-1], vdd))

    figures = {"wake_up_cycles": max(counts.values())}
    figures.update({f"wake_up_{name}_cycles": count for name, count in counts.items()})
    return figures


def mode_change_start(record, vdd):
    """Index of the first rising clock edge after the fast pin has risen."""
    if "v(fast)" not in record:
        raise WakeUpError("the record has no v(fast)")
    time = np.asarray(record["time"], dtype=float)
    fast = np.asarray(record["v(fast)"], dtype=float)
    rising = np.flatnonzero((fast[:-1] < vdd / 2) & (fast[1:] >= vdd / 2))
    if len(rising) != 1 or fast[0] >= vdd / 2:
        raise WakeUpError("the fast pin does not rise exactly once")
    edges = rising_edges(time, np.asarray(record["v(clk)"], dtype=float), vdd / 2)
    after = np.flatnonzero(edges > time[rising[0] + 1])
    if not len(after):
        raise WakeUpError("no clock edge after the fast pin rose")
    return int(after[0]), len(edges) - int(after[0]) - 1


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        record = read_columns(folder / MODE_CHANGE_RECORD)
        first, cycles = mode_change_start(record, vdd)
        figures = measure(record, vdd, first, cycles)
    except (KeyError, ValueError, OSError, ReplayError, WakeUpError) as error:
        print(f"wake_up: {error}", file=sys.stderr)
        return 1
    print("cycles after the change to fast mode until the DAC currents, vcm and the codes have settled")
    for name, value in figures.items():
        print(f"{name.replace('wake_up', 'mode_change', 1)} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
