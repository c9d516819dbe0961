import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from rosebay_droop import model
from rosebay_droop.blocks import (EDGE_FIGURES, NOISE_SOURCES, PERIOD, ModelError, block_figures, dac_edges_of,
                                  relative_spread, threshold_spread)
from rosebay_droop.decks import DeckError
from rosebay_droop.ota1_noise import RecordError as NoiseRecordError
from rosebay_droop.spectrum import SpectrumError, analyse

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


def build_loop(figures, mode):
    period = PERIOD[mode]
    block = figures[mode]
    listed = sum(block["noise"][source] for source in NOISE_SOURCES)
    switching = {f"edges{dac}": dac_edges_of(figures["edges"][f"dac{dac}"], period) for dac in (1, 2)}
    return model.Loop(period=period, **block["network"], dac1=tuple(figures["dac1"]), dac2=tuple(figures["dac2"]),
                      thresholds=tuple(figures["thresholds"]), delay=period / 2 + 1e-9 * figures["eld_ns"],
                      amplifier1=model.Amplifier(**block["amplifier1"]),
                      amplifier2=model.Amplifier(**block["amplifier2"]),
                      jitter_rms=JITTER_RMS, noise_density=listed, **switching)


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


def report(figures, results, short):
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

    # The charges are those of the edge bench's fast-mode period.
    edges = figures["edges"]
    for dac in (1, 2):
        for name in EDGE_FIGURES:
            print(f"dac{dac}_{name} = {edges[f'dac{dac}'][name]:.4g}")
    for dac in (1, 2):
        print(f"dac{dac}_spread_pct = {relative_spread(figures[f'dac{dac}']):.4g}")
    print(f"threshold_error_sigma_lsb = {threshold_spread(figures['thresholds']):.4g}")
    for mode in PERIOD:
        print(f"sndr_{mode}_db = {results[mode]['sndr_db']:.4g}")
        print(f"signal_{mode}_dbfs = {results[mode]['signal_dbfs']:.4g}")
        if mode in short:
            print(f"sndr_{mode}_short_db = {short[mode]['sndr_db']:.4g}")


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
    report(figures, results, short)
    return 0


if __name__ == "__main__":
    sys.exit(main())
