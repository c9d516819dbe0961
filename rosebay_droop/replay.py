import math
from pathlib import Path

import numpy as np

from rosebay_droop import model
from rosebay_droop.spectrum import analyse

CODE_LINES = [f"v(d{bit})" for bit in range(model.LEVELS)]
OUTPUTS = ("v(xdut.out2p)", "v(xdut.out2n)")

# A sampled code bit must lie within 10% of a rail.
LOGIC_MARGIN = 0.1

STATE_NAMES = ("vc1", "a1", "vo1", "vc2", "a2", "vo2", "resonator")


class ReplayError(ValueError):
    pass


def read_columns(path):
    """A wrdata table with a header line of vector names, as a dict of arrays."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise ReplayError(f"{path}: no data")
    names = lines[0].split()
    if len(names) < 2 or names[0] != "time":
        raise ReplayError(f"{path}: unexpected columns {names[:4]}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names):
            raise ReplayError(f"{path}:{number}: {len(words)} values, expected {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ReplayError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    table = np.array(rows)
    if len(table) < 2 or np.any(np.diff(table[:, 0]) <= 0):
        raise ReplayError(f"{path}: time is missing or does not increase")
    return {name: table[:, column] for column, name in enumerate(names)}


def rising_edges(time, clock, threshold):
    above = clock >= threshold
    crossings = np.flatnonzero(~above[:-1] & above[1:])
    share = (threshold - clock[crossings]) / (clock[crossings + 1] - clock[crossings])
    return time[crossings] + share * (time[crossings + 1] - time[crossings])


def sample(record, vdd, first=0):
    """Edges, code bits, OTA2's differential output and the input from a transistor record.

    The code decided at one edge is read at the next, where it has settled and not yet changed, so the
    bits have one row more than the cycles: the code held before the first edge, then each decision.
    """
    for name in ("time", "v(clk)", "v(inp)", "v(inn)", *CODE_LINES, *OUTPUTS):
        if name not in record:
            raise ReplayError(f"the record has no {name}")
    time = record["time"]
    edges = rising_edges(time, record["v(clk)"], vdd / 2)[first:]
    if len(edges) < 33:
        raise ReplayError(f"{len(edges)} clock edges after the first {first}, too few to replay")

    levels = np.array([np.interp(edges, time, record[name]) / vdd for name in CODE_LINES]).T
    undecided = (levels > LOGIC_MARGIN) & (levels < 1 - LOGIC_MARGIN)
    if undecided.any():
        row, bit = np.argwhere(undecided)[0]
        raise ReplayError(f"d{bit} is {levels[row, bit] * vdd:.3f} V at {edges[row] * 1e9:.3f} ns, no logic level")
    bits = (levels >= 0.5).astype(float)

    vin = np.interp(edges, time, record["v(inp)"] - record["v(inn)"])
    vo2 = np.interp(edges, time, record[OUTPUTS[0]] - record[OUTPUTS[1]])
    return {"edges": edges, "bits": bits, "vo2": vo2[:-1], "vin": vin,
            "input": lambda at: np.interp(at, time, record["v(inp)"] - record["v(inn)"])}


def fit_tone(edges, vin, frequency):
    """Amplitude and phase at the first edge, and the offset, of the input tone."""
    phase = 2 * math.pi * frequency * (edges - edges[0])
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    (a, b, offset), *_ = np.linalg.lstsq(basis, vin, rcond=None)
    return math.hypot(a, b), math.atan2(b, a), offset


def replay(loop, samples, windows, tone_frequency=0.0):
    """The difference between OTA2's output and the model's loop filter driven by the same codes.

    Each window (first cycle, count) is replayed on its own. The model's initial states, a DC term at
    each integrator and the input's gain are fitted by least squares first, since an offset, a wrong
    initial state or an error in the ratio of input to DAC current integrates into a ramp in the open
    loop. The model's gain comparison reports that ratio on its own.
    """
    differences = []
    for first, count in windows:
        if first < 0 or count < 16 or first + count + 1 > len(samples["bits"]):
            raise ReplayError(f"window of {count} cycles from {first} does not fit {len(samples['bits']) - 1} cycles")
        window = {"edges": samples["edges"][first:first + count + 1], "bits": samples["bits"][first:first + count + 1],
                  "vo2": samples["vo2"][first:first + count], "vin": samples["vin"][first:first + count + 1],
                  "input": samples["input"]}
        differences.append(fit_window(loop, window, tone_frequency))
    difference = np.concatenate(differences)
    lsb = (loop.thresholds[-1] - loop.thresholds[0]) / (model.LEVELS - 1)
    return {"difference": difference, "lsb": lsb,
            "rms_lsb": float(np.sqrt(np.mean(difference**2)) / lsb)}


def fit_window(loop, samples, tone_frequency):
    edges, bits = samples["edges"], samples["bits"]
    cycles = len(bits) - 1
    start = edges[:cycles]
    if tone_frequency > 0:
        amplitude, phase, _ = fit_tone(edges, samples["vin"], tone_frequency)
        inputs = np.zeros((cycles, 2))
    else:
        amplitude, phase = 0.0, 0.0
        boundary = model.input_boundary(loop)
        middles = np.column_stack([start + boundary / 2, start + (boundary + loop.period) / 2])
        inputs = samples["input"](middles)
    tone = {"tone_frequency": tone_frequency, "amplitude": amplitude, "phase": phase}

    base_state = np.zeros(len(model.STATES))
    base_state[model.STATES.index("sine")] = amplitude * math.sin(phase)
    base_state[model.STATES.index("cosine")] = amplitude * math.cos(phase)
    base = model.replay(loop, bits, inputs, state=base_state, **tone)

    # one column for each initial state, then the input offset, the current into the second node and
    # the input's gain
    # Some columns share their shape (a current into the second node ramps vo2 as the first
    # integrator's state does, and a DC input's gain looks like an offset), so only the difference that
    # remains is reported.
    columns = []
    for name in STATE_NAMES:
        state = base_state.copy()
        state[model.STATES.index(name)] += 1.0
        columns.append(model.replay(loop, bits, inputs, state=state, **tone) - base)
    unit_current = 1e-6
    for offsets in ((1.0, 0.0), (0.0, unit_current)):
        columns.append(model.replay(loop, bits, inputs, state=base_state, offsets=offsets, **tone) - base)
    silent = np.zeros_like(bits)
    silent[:] = np.asarray(loop.thresholds) < 0
    columns.append(model.replay(loop, silent, inputs, state=base_state, **tone)
                   - model.replay(loop, silent, np.zeros_like(inputs), state=np.zeros(len(model.STATES))))
    basis = np.column_stack(columns)
    target = samples["vo2"] - base
    weights, *_ = np.linalg.lstsq(basis, target, rcond=None)
    return target - basis @ weights


def injected_codes(loop, difference, first, tone_frequency, amplitude, phase, cycles):
    """Codes of the noiseless model with the difference added at its quantizer from cycle first on."""
    error = np.zeros(cycles)
    count = min(len(difference), cycles - first)
    error[first:first + count] = difference[:count]
    return model.simulate(loop, cycles, amplitude=amplitude, tone_frequency=tone_frequency, phase=phase,
                          jitter=False, noise=False, quantizer_error=error)


def sndr_missed(loop, difference, first, tone_frequency, amplitude, phase, record_start, record_length, band_bins):
    """SNDR of the noiseless model on the transistor record, without and with the difference at its quantizer.

    A diagnostic of what the replay's difference would cost, not a comparison of the model with the
    transistors: the replay's fit has already taken out most of what a wrong model makes.
    """
    cycles = record_start + record_length
    plain = model.simulate(loop, cycles, amplitude=amplitude, tone_frequency=tone_frequency, phase=phase,
                           jitter=False, noise=False)
    injected = injected_codes(loop, difference, first, tone_frequency, amplitude, phase, cycles)
    figures = [analyse(codes[record_start:], band_bins)["sndr_db"] for codes in (plain, injected)]
    return {"model_sndr_db": figures[0], "replayed_sndr_db": figures[1], "missed_db": figures[0] - figures[1]}
