import math
import os
import sys
from pathlib import Path

import numpy as np

from rosebay_droop.replay import ReplayError, read_columns

RECORD = "dac_edges_record.txt"
DACS = (1, 2)
UNITS = 7
MODEL = "sky130_fd_pr__nfet_01v8"

# the integration window either side of a crossing, and the part of each end that gives the
# settled value on that side
WINDOW = 2e-9
SETTLED = 0.25e-9

# the half periods before this falling edge let the bias and the clock path settle from the
# operating point, and are not measured
SKIPPED_EDGES = 4

# fewer transitions than this in either direction of a DAC and the figures mean little, and every
# unit must change sides at least this often each way
MINIMUM_TRANSITIONS = 20
MINIMUM_UNIT_TRANSITIONS = 2

# Every transition's differential step must lie this close to the median of its own unit's, or the
# bias has not settled from the operating point. A unit's weight is dac_match's figure, so a unit
# may differ from the others by far more, though not by half, which means a missing device.
STEP_TOLERANCE = 0.05
UNIT_WEIGHT_TOLERANCE = 0.5


class EdgeError(RuntimeError):
    pass


def current_vector(dac, unit, side):
    """The ngspice vector of one switch's drain current: side "p" sinks at outp, "n" at outn."""
    return f"@m.xdac{dac}.xu{unit}_switch.xsw{side}.m{MODEL}[id]"


def read_record(path):
    """A wrdata table with a header line of vector names, as a dict of arrays."""
    try:
        record = read_columns(path)
    except ReplayError as error:
        raise EdgeError(str(error)) from None
    if not all(np.all(np.isfinite(column)) for column in record.values()):
        raise EdgeError(f"{path}: a value is not finite")
    return record


def crossings(time, values, level=0.0):
    """Times where values cross level, linearly interpolated, and +1 for upwards or -1 for downwards.

    A sample that sits exactly on the level belongs to the side it leaves for.
    """
    above = values > level
    # carry the last strict side over samples exactly at the level
    side = np.where(values == level, np.nan, above.astype(float))
    known = ~np.isnan(side)
    if not known.any():
        return np.array([]), np.array([], dtype=int)
    index = np.where(known, np.arange(len(side)), 0)
    np.maximum.accumulate(index, out=index)
    filled = side[index]
    first = np.flatnonzero(known)[0]
    filled[:first] = side[first]
    changes = np.flatnonzero(filled[:-1] != filled[1:])
    times = []
    for k in changes:
        a, b = values[k], values[k + 1]
        share = (level - a) / (b - a) if b != a else 0.0
        times.append(time[k] + share * (time[k + 1] - time[k]))
    directions = np.where(filled[changes + 1] > filled[changes], 1, -1)
    return np.array(times), directions


def falling_edges(time, clock, threshold):
    times, directions = crossings(time, clock, threshold)
    return times[directions < 0]


def segment_integral(time, values, start, stop):
    """Trapezoidal integral of the piecewise-linear values from start to stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise EdgeError(f"integral from {start:g} to {stop:g} s lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(points, time, values)
    return float(np.sum(np.diff(points) * (samples[:-1] + samples[1:]) / 2))


def transition(time, differential, crossing, period):
    """Settled values either side of a crossing and its charge error in unit charges."""
    start, stop = crossing - WINDOW, crossing + WINDOW
    before = segment_integral(time, differential, start, start + SETTLED) / SETTLED
    after = segment_integral(time, differential, stop - SETTLED, stop) / SETTLED
    step = after - before
    if step == 0:
        raise EdgeError(f"no step at the crossing at {crossing:g} s")
    area = segment_integral(time, differential, start, stop)
    ideal = before * WINDOW + after * WINDOW
    unit_charge = abs(step) / 2 * period
    return before, after, (area - ideal) / unit_charge


def unit_transitions(record, dac, unit, edges, period, measured):
    """Every measured transition of one unit, each as a dict.

    measured holds the indices of the falling edges whose half period is measured. A crossing must
    lie within the half period after its falling edge, and at most one in each.
    """
    time = record["time"]
    vectors = [current_vector(dac, unit, side) for side in "pn"]
    missing = [vector for vector in vectors if vector not in record]
    if missing:
        raise EdgeError(f"no vector {', '.join(missing)} in the record")
    differential = record[vectors[0]] - record[vectors[1]]
    times, directions = crossings(time, differential)
    found = []
    for crossing, direction in zip(times, directions):
        index = int(np.searchsorted(edges, crossing)) - 1
        if index not in measured:
            continue
        delay = crossing - edges[index]
        if delay > period / 2:
            raise EdgeError(f"dac{dac} unit {unit}: a crossing at {crossing:g} s, {1e9 * delay:.3g} ns "
                            "after the falling clock edge, past the next rising edge")
        before, after, charge = transition(time, differential, crossing, period)
        if (after - before) * direction <= 0:
            raise EdgeError(f"dac{dac} unit {unit}: the current at {crossing:g} s steps against its crossing")
        found.append({"direction": int(direction), "time": float(crossing), "edge": index,
                      "delay": float(delay), "charge": charge, "step": after - before})
    for a, b in zip(found, found[1:]):
        if a["edge"] == b["edge"]:
            raise EdgeError(f"dac{dac} unit {unit} crosses twice after the falling edge at "
                            f"{edges[a['edge']]:g} s")
    return found


def code_periods(record, unit, threshold, edges, measured):
    """The measured falling edges after which code line d<unit> changes, where the record has the line."""
    name = f"v(d{unit})"
    if name not in record:
        return None
    times, _ = crossings(record["time"], record[name], threshold)
    indices = [int(np.searchsorted(edges, t)) - 1 for t in times]
    return sorted(index for index in indices if index in measured)


def measure(path, vdd=None, unit_minimum=MINIMUM_UNIT_TRANSITIONS):
    """Figures of both DACs' transitions from the bench's record, as a dict.

    A unit changes sides where the channel currents of its two switches cross, and each crossing is
    timed from the falling clock edge before it. Its charge error is the integral, over WINDOW either
    side, of the differential current (positive-side sink less negative-side sink) less an ideal step
    at the crossing, in units of half the differential step times the period.

    unit_minimum is the count of transitions each way that every unit must show. The model takes only
    each DAC's pooled figures and passes 0, since a mismatch sample's comparator offsets can keep an
    outer unit still under the bench's sine.
    """
    record = read_record(path)
    time = record["time"]
    if "v(clk)" not in record:
        raise EdgeError(f"{path}: no clock pin v(clk) in the record")
    clock = record["v(clk)"]
    threshold = vdd / 2 if vdd else (clock.max() + clock.min()) / 2
    edges = falling_edges(time, clock, threshold)
    if len(edges) < SKIPPED_EDGES + 3:
        raise EdgeError(f"{path}: only {len(edges)} falling clock edges")
    period = float(np.median(np.diff(edges)))
    if np.any(np.abs(np.diff(edges) - period) > 0.01 * period):
        raise EdgeError(f"{path}: the clock's falling edges are not evenly spaced")
    # each measured half period has its whole window in the record
    measured = {index for index in range(SKIPPED_EDGES, len(edges))
                if edges[index] + period / 2 + WINDOW <= time[-1]}

    figures = {}
    for dac in DACS:
        units = [unit_transitions(record, dac, unit, edges, period, measured) for unit in range(UNITS)]
        steps = [abs(item["step"]) for found in units for item in found]
        if not steps:
            raise EdgeError(f"dac{dac}: no transition found")
        median = float(np.median(steps))
        for unit, found in enumerate(units):
            unit_median = float(np.median([abs(item["step"]) for item in found])) if found else median
            if abs(unit_median / median - 1) > UNIT_WEIGHT_TOLERANCE:
                raise EdgeError(f"dac{dac} unit {unit}: a median step of {unit_median:.4g} A against "
                                f"the DAC's {median:.4g} A")
            for item in found:
                if abs(abs(item["step"]) / unit_median - 1) > STEP_TOLERANCE:
                    raise EdgeError(f"dac{dac} unit {unit}: a step of {abs(item['step']):.4g} A at "
                                    f"{item['time']:g} s against the unit's median {unit_median:.4g} A")
            for direction, name in ((1, "rising"), (-1, "falling")):
                count = sum(1 for item in found if item["direction"] == direction)
                if count < unit_minimum:
                    raise EdgeError(f"dac{dac} unit {unit}: {count} {name} transitions, fewer than "
                                    f"{unit_minimum}")
            # every edge of the code line has its crossing after the same falling edge, and no more
            lines = code_periods(record, unit, threshold, edges, measured)
            if lines is not None and lines != [item["edge"] for item in found]:
                raise EdgeError(f"dac{dac} unit {unit}: {len(lines)} code-line edges against "
                                f"{len(found)} current crossings, or after other clock edges")

        chosen = [item for found in units for item in found]
        rises = [item for item in chosen if item["direction"] > 0]
        falls = [item for item in chosen if item["direction"] < 0]
        if len(rises) < MINIMUM_TRANSITIONS or len(falls) < MINIMUM_TRANSITIONS:
            raise EdgeError(f"dac{dac}: {len(rises)} rising and {len(falls)} falling transitions, "
                            f"fewer than {MINIMUM_TRANSITIONS}")
        rise_delay = np.array([item["delay"] for item in rises])
        fall_delay = np.array([item["delay"] for item in falls])
        rise_charge = np.array([item["charge"] for item in rises])
        fall_charge = np.array([item["charge"] for item in falls])
        deviations = np.concatenate([rise_charge - rise_charge.mean(), fall_charge - fall_charge.mean()])
        figures[f"dac{dac}_rise_ns"] = 1e9 * float(rise_delay.mean())
        figures[f"dac{dac}_fall_ns"] = 1e9 * float(fall_delay.mean())
        figures[f"dac{dac}_rise_spread_ps"] = 1e12 * float(rise_delay.std(ddof=1))
        figures[f"dac{dac}_fall_spread_ps"] = 1e12 * float(fall_delay.std(ddof=1))
        figures[f"dac{dac}_skew_ps"] = 1e12 * abs(float(rise_delay.mean() - fall_delay.mean()))
        figures[f"dac{dac}_charge_rise"] = float(rise_charge.mean())
        figures[f"dac{dac}_charge_fall"] = float(fall_charge.mean())
        figures[f"dac{dac}_charge_rms"] = float(math.sqrt(np.mean(deviations**2)))
        figures[f"dac{dac}_transitions"] = len(chosen)
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd_text = os.environ.get("SIGNOFF_VDD", "")
    try:
        figures = measure(folder / RECORD, float(vdd_text) if vdd_text else None)
    except (OSError, ValueError, EdgeError) as error:
        print(f"dac_edges: {error}", file=sys.stderr)
        return 1
    print("DAC switching instants from the falling clock edge, and transition charge errors in unit charges")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
