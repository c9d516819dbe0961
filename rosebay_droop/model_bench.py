import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from rosebay_droop import model
from rosebay_droop.decks import DeckError
from rosebay_droop.decks import run as run_deck
from rosebay_droop.ota1_noise import RecordError as NoiseRecordError
from rosebay_droop.ota1_noise import is_component, read_spectra
from rosebay_droop.spectrum import SpectrumError, analyse

BENCHES = Path(__file__).resolve().parent.parent / "benches"
PERIOD = {"fast": 7.8125e-9, "slow": 31.25e-9}
JITTER_RMS = 5e-12

# Tone and record of the SNDR rows. A record of 2048 samples scatters by 1.6 dB rms from one noise
# and jitter seed to the next, and one of 8192 by 0.4 to 0.8 dB, so the rows take the longer one. The
# transistor sine run keeps 2048 samples with the tone in bin 17, 1.5 % higher in frequency.
TONE_BIN = 67
RECORD_LENGTH = 8192
SETTLING_CYCLES = 64
OVERSAMPLING_RATIO = model.OVERSAMPLING_RATIO
TONE_DBFS = -6.0

# the transistor sine run's record, for the comparison in the run without mismatch
SHORT_TONE_BIN = 17
SHORT_RECORD_LENGTH = 2048

# DC conversion of the transistor bench: +0.5 of full scale measured after the wake-up lead-in, then
# -0.5 measured after 32 settling cycles; the decks hold the same counts and print them
DC_INPUT = 0.2
DC_LEAD_IN = {"fast": 80, "slow": 32}
DC_SETTLING = 32
DC_MEASURED = 96

# frequencies of the fits, on the decade grid of the loop deck
LOW_HZ = 1e3
RC_HZ = 1e6
GBW_HZ = 1e7
POLE_HZ = 1e8

# the resonator's NTF zero in each mode, 0.58 of the band edge, where the deck takes a point of its own
RESONATOR_HZ = {"fast": 2.32e6, "slow": 0.58e6}

# An amplifier with less DC gain than this in its loop has a dead or saturated operating point.
MINIMUM_GAIN = 100

NOISE_SOURCES = {
    "rin": (".xint1.xrinp.", ".xint1.xrinn."),
    "ota1": (".xint1.xamp.",),
    "dac1": (".xdac1.xu", ".xdac1.xret_"),
    "resonator": (".xresonator.",),
}


class ModelError(RuntimeError):
    pass


def read_ac(path):
    lines = Path(path).read_text().splitlines()
    names = lines[0].split()
    if len(names) < 3 or names[0] != "frequency":
        raise ModelError(f"{path}: unexpected columns {names}")
    rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise ModelError(f"{path}: garbled rows")
    table = {"frequency": rows[:, 0]}
    for column in range(1, len(names), 2):
        if names[column + 1] != names[column]:
            raise ModelError(f"{path}: {names[column]} has no imaginary column")
        table[names[column]] = rows[:, column] + 1j * rows[:, column + 1]
    return table


def at(table, name, frequency):
    matches = np.flatnonzero(np.isclose(table["frequency"], frequency, rtol=1e-6))
    if len(matches) != 1:
        raise ModelError(f"no AC point at {frequency:g} Hz")
    return complex(table[name][matches[0]])


def fit_amplifier(table, name):
    """Two-pole fit of a gain measured in place: DC gain, gain-bandwidth and second pole."""
    gain = abs(at(table, name, LOW_HZ))
    if gain < MINIMUM_GAIN:
        raise ModelError(f"{name} is {gain:.3g} at {LOW_HZ:g} Hz, so the operating point is not live")
    middle = at(table, name, GBW_HZ)
    high = at(table, name, POLE_HZ)
    second = 100 * abs(middle) * GBW_HZ
    for _ in range(4):
        gbw = abs(middle) * GBW_HZ * math.hypot(1, GBW_HZ / second)
        first = gbw / gain
        excess = -math.degrees(np.angle(high)) - math.degrees(math.atan(POLE_HZ / first))
        second = POLE_HZ / math.tan(math.radians(excess)) if 0.5 < excess < 89 else 100 * gbw
    return model.Amplifier(gain=gain, gbw_hz=gbw, pole2_hz=second)


def network(table):
    omega = 2 * math.pi * RC_HZ
    rin = at(table, "rin", RC_HZ).real
    rc1 = (at(table, "omega_rc1", RC_HZ) / (1j * omega)).real
    r2 = at(table, "r2", RC_HZ).real
    feedback = at(table, "feedback2", RC_HZ)
    return {"rin": rin, "c1": rc1 / rin, "r2": r2, "rz": r2 * feedback.real,
            "c2": -1 / (omega * r2 * feedback.imag)}


def resonator(table, frequency):
    """Conductance and one-pole lag that match the resonator's transadmittance at its NTF zero.

    The deck gives the current into the first summing nodes per volt of the second output, which is
    -G / (1 + j w lag) for the model's conductance G.
    """
    admittance = at(table, "resonator", frequency)
    if admittance == 0:
        raise ModelError(f"the resonator carries no current at {frequency:g} Hz")
    impedance = -1 / admittance
    if impedance.real <= 0:
        raise ModelError(f"the resonator is positive feedback at {frequency:g} Hz")
    return {"resonator": 1 / impedance.real,
            "resonator_lag": max(impedance.imag, 0.0) / (impedance.real * 2 * math.pi * frequency)}


def noise_density(path):
    """Band average of the listed sources' input-referred density, and of the total (.noise estimates)."""
    record = read_spectra(path)
    gain = np.array(record["onoise_spectrum"]) / np.array(record["inoise_spectrum"])
    names = {name for name in record if name.startswith("onoise") and "spectrum" not in name}
    densities = {}
    for source, patterns in NOISE_SOURCES.items():
        chosen = [name for name in names
                  if any(pattern in name for pattern in patterns) and not is_component(name, names)]
        if not chosen:
            raise ModelError(f"{path}: no noise contribution of {source}")
        power = sum(np.array(record[name]) ** 2 for name in chosen)
        densities[source] = float(np.mean(power / gain**2))
    densities["total"] = float(np.mean(np.array(record["inoise_spectrum"]) ** 2))
    return densities


def block_figures(folder, header, netlist):
    run_deck("model_loop", BENCHES / "model_loop.sp", folder, header, netlist)
    units = [f"dac{dac}_unit{k}_na" for dac in (1, 2) for k in range(model.LEVELS)]
    dac = run_deck("model_dac", BENCHES / "dac_match.sp", folder, header, netlist, required=units)
    thresholds = [f"threshold{k}_v" for k in range(model.LEVELS)]
    quantizer = run_deck("model_quantizer", BENCHES / "model_quantizer.sp", folder, header, netlist,
                         required=(*thresholds, "eld_ns"))

    figures = {"eld_ns": quantizer["eld_ns"],
               "thresholds": [quantizer[name] for name in thresholds],
               "dac1": [1e-9 * dac[f"dac1_unit{k}_na"] for k in range(model.LEVELS)],
               "dac2": [1e-9 * dac[f"dac2_unit{k}_na"] for k in range(model.LEVELS)]}
    for mode in PERIOD:
        table = read_ac(Path(folder) / f"model_ac_{mode}.txt")
        resonance = read_ac(Path(folder) / f"model_resonator_{mode}.txt")
        figures[mode] = {"network": {**network(table), **resonator(resonance, RESONATOR_HZ[mode])},
                         "amplifier1": fit_amplifier(table, "gain1").__dict__,
                         "amplifier2": fit_amplifier(table, "gain2").__dict__,
                         "noise": noise_density(Path(folder) / f"model_noise_{mode}.raw")}
    return figures


def build_loop(figures, mode):
    period = PERIOD[mode]
    block = figures[mode]
    listed = sum(block["noise"][source] for source in NOISE_SOURCES)
    return model.Loop(period=period, **block["network"], dac1=tuple(figures["dac1"]), dac2=tuple(figures["dac2"]),
                      thresholds=tuple(figures["thresholds"]), delay=period / 2 + 1e-9 * figures["eld_ns"],
                      amplifier1=model.Amplifier(**block["amplifier1"]),
                      amplifier2=model.Amplifier(**block["amplifier2"]),
                      jitter_rms=JITTER_RMS, noise_density=listed)


def sine_record(loop, seed, amplitude_dbfs=TONE_DBFS, tone_bin=TONE_BIN, length=RECORD_LENGTH):
    amplitude = model.FULL_SCALE * 10 ** (amplitude_dbfs / 20)
    frequency = model.coherent_frequency(loop, tone_bin, length)
    codes = model.simulate(loop, SETTLING_CYCLES + length, amplitude=amplitude, tone_frequency=frequency, seed=seed)
    return codes[SETTLING_CYCLES:]


def sndr(loop, seed, tone_bin=TONE_BIN, length=RECORD_LENGTH):
    return analyse(sine_record(loop, seed, tone_bin=tone_bin, length=length), length // (2 * OVERSAMPLING_RATIO))


def model_gain(loop, mode):
    # the transistor bench's steps, without noise or jitter, which its transient lacks
    lead_in = DC_LEAD_IN[mode]
    step = lead_in + DC_MEASURED
    cycles = step + DC_SETTLING + DC_MEASURED
    dc = np.concatenate([np.full(step, DC_INPUT), np.full(cycles - step, -DC_INPUT)])
    codes = model.simulate(loop, cycles, dc=dc, jitter=False, noise=False)
    positive = codes[lead_in:step].mean()
    negative = codes[step + DC_SETTLING:].mean()
    return positive - negative


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        seed_text = os.environ.get("SIGNOFF_SEED", "")
        seed = int(seed_text) if seed_text else 0

        figures = block_figures(folder, header, netlist)
        loops = {mode: build_loop(figures, mode) for mode in PERIOD}
        results = {mode: sndr(loops[mode], seed + 1) for mode in PERIOD}
        short = {}
        if not seed_text:
            short = {mode: sndr(loops[mode], seed + 1, SHORT_TONE_BIN, SHORT_RECORD_LENGTH) for mode in PERIOD}
    except (KeyError, ValueError, OSError, DeckError, ModelError, NoiseRecordError, SpectrumError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    (folder / "model_parameters.json").write_text(json.dumps(figures, indent=1) + "\n")
    print("figures of the behavioural model, with block parameters from this corner and sample;"
          " noise densities are .noise estimates")
    for mode in PERIOD:
        block = figures[mode]
        for stage in (1, 2):
            amplifier = block[f"amplifier{stage}"]
            print(f"ota{stage}_gain_{mode}_db = {20 * math.log10(amplifier['gain']):.4g}")
            print(f"ota{stage}_gbw_{mode}_mhz = {amplifier['gbw_hz'] / 1e6:.4g}")
            print(f"ota{stage}_pole2_{mode}_mhz = {amplifier['pole2_hz'] / 1e6:.4g}")
        for source, density in block["noise"].items():
            print(f"{source}_noise_estimate_{mode}_nv = {1e9 * math.sqrt(density):.4g}")
        print(f"rc1_{mode}_ns = {1e9 * block['network']['rin'] * block['network']['c1']:.5g}")
        print(f"rres_{mode}_kohm = {1e-3 / block['network']['resonator']:.5g}")
        print(f"rres_lag_{mode}_ns = {1e9 * block['network']['resonator_lag']:.4g}")
    print(f"eld_ns = {figures['eld_ns']:.4g}")
    for dac in (1, 2):
        print(f"dac{dac}_spread_pct = {relative_spread(figures[f'dac{dac}']):.4g}")
    print(f"threshold_error_sigma_lsb = {threshold_spread(figures['thresholds']):.4g}")
    for mode in PERIOD:
        print(f"sndr_{mode}_db = {results[mode]['sndr_db']:.4g}")
        print(f"signal_{mode}_dbfs = {results[mode]['signal_dbfs']:.4g}")
        if mode in short:
            print(f"sndr_{mode}_short_db = {short[mode]['sndr_db']:.4g}")
    return 0


def relative_spread(units):
    units = np.asarray(units, dtype=float)
    return float(100 * units.std(ddof=1) / units.mean())


def threshold_spread(thresholds):
    lsb = (thresholds[-1] - thresholds[0]) / (model.LEVELS - 1)
    errors = np.array(thresholds) / lsb - (np.arange(model.LEVELS) - 3)
    return float(errors.std(ddof=1))


if __name__ == "__main__":
    sys.exit(main())
