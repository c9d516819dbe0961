import math

import numpy as np

from rosebay_droop import model, sine_codes
from rosebay_droop.spectrum import LOBE, analyse, power_spectrum

PHASES = 8
WINDOW = "blackman_harris"
BAND_BINS = sine_codes.RECORD_LENGTH // (2 * sine_codes.OVERSAMPLING_RATIO)

# The in-band floor is read in three segments: below the resonator's notch, around it and above it.
# The notch lies at 0.58 of the band edge in both modes, and its segment spans this many bins each side.
NOTCH_FRACTION = 0.58
NOTCH_HALF_WIDTH = 4
SEGMENTS = ("below", "notch", "above")

# A transistor record confirms the model when its SNDR lies within the model's lowest to highest over
# the phases and each floor segment within this of the model's mean.
FLOOR_TOLERANCE_DB = 3.0

# the locked SNDR rows, and the margin a record must keep above them and the model's loss
SNDR_LIMIT_DB = 54.0
SNDR_MARGIN_DB = 1.0

# The sine record's run has no mismatch sample of its own, so the loss takes mismatch at the sigmas
# that the locked rows allow, one fixed-seed draw for each tone phase.
DAC1_SIGMA = 0.0007
DAC2_SIGMA = 0.005
THRESHOLD_SIGMA_LSB = 0.2


class ComparisonError(ValueError):
    pass


def segment_bins(signal_bin):
    """The bins of each floor segment, without the DC and signal lobes."""
    lobe = LOBE[WINDOW]
    notch = round(NOTCH_FRACTION * BAND_BINS)
    bounds = {"below": (1, notch - NOTCH_HALF_WIDTH - 1),
              "notch": (notch - NOTCH_HALF_WIDTH, notch + NOTCH_HALF_WIDTH),
              "above": (notch + NOTCH_HALF_WIDTH + 1, BAND_BINS)}
    segments = {}
    for name, (low, high) in bounds.items():
        segments[name] = [k for k in range(low, high + 1) if k > lobe and abs(k - signal_bin) > lobe]
        if len(segments[name]) < NOTCH_HALF_WIDTH:
            raise ComparisonError(f"the {name} segment keeps {len(segments[name])} bins beside a tone "
                                  f"in bin {signal_bin}")
    return segments


def floor_power(samples, signal_bin):
    """Mean power of a bin in each segment, in units of full scale squared."""
    power, _ = power_spectrum(samples, WINDOW)
    return {name: float(np.mean(power[bins])) for name, bins in segment_bins(signal_bin).items()}


def dbfs(power):
    return 10 * math.log10(max(2 * power, 1e-30))


def model_records(loop, frequency, amplitude, phase, seed=1, **options):
    """The model's record at each of PHASES tone phases spread over a turn from the record's own."""
    records = []
    for k in range(PHASES):
        codes = model.simulate(loop, sine_codes.SETTLING_CYCLES + sine_codes.RECORD_LENGTH, amplitude=amplitude,
                               tone_frequency=frequency, phase=phase + 2 * math.pi * k / PHASES, seed=seed + k,
                               **options)
        records.append(codes[sine_codes.SETTLING_CYCLES:])
    return records


def reference(loop, frequency, amplitude, phase, signal_bin):
    """The noiseless model's SNDR and floor power in each segment at every tone phase."""
    records = model_records(loop, frequency, amplitude, phase, jitter=False, noise=False)
    sndr = np.array([analyse(record, BAND_BINS, signal_bin=signal_bin, window_name=WINDOW)["sndr_db"]
                     for record in records])
    floors = [floor_power(record, signal_bin) for record in records]
    return {"signal_bin": signal_bin, "sndr_db": sndr,
            "floor": {name: np.array([floor[name] for floor in floors]) for name in SEGMENTS}}


def compare(expected, transistor):
    """The transistor record's SNDR and floor against the model's reference over the tone phases.

    transistor holds the record's output samples from -1 to +1, after the same settling as the model's.
    """
    transistor = np.asarray(transistor, dtype=float)
    if transistor.shape != (sine_codes.RECORD_LENGTH,):
        raise ComparisonError(f"a transistor record of {transistor.size} samples, expected {sine_codes.RECORD_LENGTH}")
    signal_bin = expected["signal_bin"]
    measured = analyse(transistor, BAND_BINS, signal_bin=signal_bin, window_name=WINDOW)
    sndr = expected["sndr_db"]
    model_floor = {name: dbfs(np.mean(power)) for name, power in expected["floor"].items()}
    transistor_floor = {name: dbfs(value) for name, value in floor_power(transistor, signal_bin).items()}

    within = sndr.min() <= measured["sndr_db"] <= sndr.max()
    close = all(abs(transistor_floor[name] - model_floor[name]) <= FLOOR_TOLERANCE_DB for name in SEGMENTS)
    figures = {"transistor_sndr_db": measured["sndr_db"],
               "model_phases_mean_db": float(sndr.mean()), "model_phases_sigma_db": float(sndr.std(ddof=1)),
               "model_phases_low_db": float(sndr.min()), "model_phases_high_db": float(sndr.max())}
    for name in SEGMENTS:
        figures[f"transistor_floor_{name}_dbfs"] = transistor_floor[name]
        figures[f"model_floor_{name}_dbfs"] = model_floor[name]
        figures[f"model_floor_{name}_sigma_db"] = float(np.std(10 * np.log10(expected["floor"][name]), ddof=1))
    figures["model_confirmed"] = float(within and close)
    return figures


def with_mismatch(loop, seed):
    """The loop with its DAC units and thresholds drawn at the locked rows' sigmas."""
    rng = np.random.default_rng(seed)
    lsb = (loop.thresholds[-1] - loop.thresholds[0]) / (model.LEVELS - 1)
    dac1 = np.asarray(loop.dac1) * (1 + DAC1_SIGMA * rng.standard_normal(model.LEVELS))
    dac2 = np.asarray(loop.dac2) * (1 + DAC2_SIGMA * rng.standard_normal(model.LEVELS))
    thresholds = np.asarray(loop.thresholds) + THRESHOLD_SIGMA_LSB * lsb * rng.standard_normal(model.LEVELS)
    return model.with_changes(loop, dac1=tuple(dac1), dac2=tuple(dac2), thresholds=tuple(thresholds))


def loss(loop, frequency, amplitude, phase, noiseless_mean_db, signal_bin):
    """The model's SNDR with noise, jitter and mismatch on the same tone, and what it asks of the record."""
    sndr = []
    for k in range(PHASES):
        codes = model.simulate(with_mismatch(loop, k + 1), sine_codes.SETTLING_CYCLES + sine_codes.RECORD_LENGTH,
                               amplitude=amplitude, tone_frequency=frequency, phase=phase + 2 * math.pi * k / PHASES,
                               seed=k + 1)
        sndr.append(analyse(codes[sine_codes.SETTLING_CYCLES:], BAND_BINS, signal_bin=signal_bin,
                            window_name=WINDOW)["sndr_db"])
    noisy = float(np.mean(sndr))
    lost = noiseless_mean_db - noisy
    return {"model_noisy_sndr_db": noisy, "model_loss_db": lost,
            "record_needed_db": SNDR_LIMIT_DB + lost + SNDR_MARGIN_DB}


def record_samples(bits):
    """A transistor record's output samples from its code bits, one row for each sampling edge."""
    first = sine_codes.SETTLING_CYCLES
    if len(bits) < first + sine_codes.RECORD_LENGTH:
        raise ComparisonError(f"{len(bits)} sampling edges, expected {first + sine_codes.RECORD_LENGTH}")
    codes = np.asarray(bits, dtype=float)[first:first + sine_codes.RECORD_LENGTH].sum(axis=1)
    return (2 * codes - model.LEVELS) / model.LEVELS


def figures(loop, bits, frequency, amplitude, phase):
    """Every figure of the comparison of a transistor sine record with the model, and the record's budget."""
    samples = record_samples(bits)
    signal_bin = round(frequency * sine_codes.RECORD_LENGTH * loop.period)
    compared = compare(reference(loop, frequency, amplitude, phase, signal_bin), samples)
    budget = loss(loop, frequency, amplitude, phase, compared["model_phases_mean_db"], signal_bin)
    compared.update(budget)
    compared["record_meets_budget"] = float(compared["transistor_sndr_db"] >= budget["record_needed_db"])
    return compared
