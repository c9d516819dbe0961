import math
import os
import sys
from pathlib import Path

import numpy as np

from rosebay_droop import model, model_bench, output_current, replay, sine_codes
from rosebay_droop.dc_codes import RecordError
from rosebay_droop.dc_codes import measure as measure_codes
from rosebay_droop.dc_codes import read_record as read_codes
from rosebay_droop.decks import DeckError
from rosebay_droop.decks import run as run_deck
from rosebay_droop.ota1_noise import RecordError as NoiseRecordError
from rosebay_droop.spectrum import SpectrumError, analyse

BENCHES = Path(__file__).resolve().parent.parent / "benches"
RECORD = "conversion_record.txt"
RECORD_LINE = f"wrdata {RECORD} "

# each amplifier's instance in the testbench, and its output nodes
AMPLIFIERS = {"ota1": "xdut.xint1.xamp", "ota2": "xdut.xint2.xamp"}
OUTPUT_NODES = ("outp", "outn")


def current_vectors(netlist_text):
    """The output devices of each amplifier and the vectors of their drain currents."""
    devices = {}
    for cell, path in AMPLIFIERS.items():
        for node in OUTPUT_NODES:
            found = output_current.output_devices(netlist_text, cell, node)
            devices[cell, node] = [(output_current.vector_name(path, instance, model_name), model_name, terminal)
                                   for instance, model_name, terminal in found]
    return devices


def with_currents(devices):
    vectors = [vector for chosen in devices.values() for vector, _, _ in chosen]

    def edit(text):
        lines = text.splitlines()
        control = next(k for k, line in enumerate(lines) if line.strip().lower() == ".control")
        record = next(k for k, line in enumerate(lines) if line.startswith(RECORD_LINE))
        lines[record] = " ".join([lines[record], *vectors])
        saves = [f".save {vector}" for vector in vectors]
        return "\n".join(lines[:control] + saves + lines[control:]) + "\n"

    return edit


def current_ratios(record, devices, start, stop):
    """Peak output current against the standing current, worse side of each amplifier."""
    figures = {}
    for cell in AMPLIFIERS:
        sides = [output_current.measure(record["time"], record, devices[cell, node], start, stop)
                 for node in OUTPUT_NODES]
        worst = max(sides, key=lambda side: side["ratio"])
        figures[f"{cell}_peak_ua"] = worst["peak_ua"]
        figures[f"{cell}_standing_ua"] = worst["standing_ua"]
        figures[f"{cell}_current_ratio"] = worst["ratio"]
    return figures


def dc_figures(folder, vdd, loop, mode, deck_figures):
    figures = dict(measure_codes(read_codes(folder / "dc_codes.txt"), vdd))
    for name in ("power_mw", "eld_ns"):
        if name not in deck_figures:
            raise DeckError(f"the conversion printed no {name}")
        figures[name] = deck_figures[name]
    if mode == "fast":
        positive = (2 * figures["mean_code_pos"] - model.LEVELS) / model.LEVELS
        negative = (2 * figures["mean_code_neg"] - model.LEVELS) / model.LEVELS
        transistor_gain = positive - negative
        model_gain = model_bench.model_gain(loop)
        figures["gain_model"] = model_gain
        figures["gain_transistor"] = transistor_gain
        figures["gain_error_pct"] = 100 * abs(model_gain / transistor_gain - 1)
    return figures


def dc_windows():
    # the measured cycles of each input, each replayed on its own, ending one edge before the record
    cycles = model_bench.DC_SETTLING + model_bench.DC_MEASURED
    return [(model_bench.DC_SETTLING, model_bench.DC_MEASURED - 1),
            (cycles + model_bench.DC_SETTLING, model_bench.DC_MEASURED - 1)]


def sine_window():
    return sine_codes.SETTLING_CYCLES, sine_codes.RECORD_LENGTH - 1


def sine_figures(loop, samples, result, frequency):
    """The transistor record against the noiseless model over tone phases, and the replay's diagnostic."""
    from rosebay_droop import sine_comparison

    band = sine_codes.RECORD_LENGTH // (2 * sine_codes.OVERSAMPLING_RATIO)
    amplitude, phase, _ = replay.fit_tone(samples["edges"], samples["vin"], frequency)
    first, _ = sine_window()
    figures = sine_comparison.figures(loop, samples["bits"], frequency, amplitude, phase)
    missed = replay.sndr_missed(loop, result["difference"], first, frequency, amplitude, phase,
                                sine_codes.SETTLING_CYCLES, sine_codes.RECORD_LENGTH, band)
    figures.update({"model_sndr_db": missed["model_sndr_db"], "replayed_sndr_db": missed["replayed_sndr_db"],
                    "sndr_missed_db": missed["missed_db"]})
    return figures


def run(kind, mode, folder, header, netlist, vdd):
    blocks = model_bench.block_figures(folder, header, netlist)
    loop = model_bench.build_loop(blocks, mode)
    devices = current_vectors(Path(netlist).read_text())
    deck_figures = run_deck(f"{kind}_{mode}", BENCHES / f"{kind}_{mode}.sp", folder, header, netlist,
                            edit=with_currents(devices))
    record = replay.read_columns(folder / RECORD)

    # currents over the measured cycles, after the loop has settled from its operating point
    settle = (sine_codes.SETTLING_CYCLES if kind == "sine" else model_bench.DC_SETTLING) * loop.period
    figures = current_ratios(record, devices, settle, record["time"][-1])

    samples = replay.sample(record, vdd)
    if kind == "dc":
        result = replay.replay(loop, samples, dc_windows())
        figures.update(dc_figures(folder, vdd, loop, mode, deck_figures))
    else:
        transistor = sine_codes.analyse_record(folder / "sine_codes.txt", vdd)
        frequency = model.coherent_frequency(loop, transistor["signal_bin"], sine_codes.RECORD_LENGTH)
        result = replay.replay(loop, samples, [sine_window()], tone_frequency=frequency)
        figures.update({f"transistor_{name}": value for name, value in transistor.items()})
        figures.update(sine_figures(loop, samples, result, frequency))
    figures["replay_rms_lsb"] = result["rms_lsb"]
    np.savetxt(folder / "replay_difference.txt", result["difference"] / result["lsb"],
               header="difference between OTA2's output and the model's replay at each sampling edge, in LSB")
    return figures


def main(argv):
    if len(argv) != 3 or argv[1] not in ("dc", "sine") or argv[2] not in model_bench.PERIOD:
        print("usage: conversion_bench dc|sine fast|slow", file=sys.stderr)
        return 2
    kind, mode = argv[1], argv[2]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = run(kind, mode, folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                      float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, ValueError, OSError, StopIteration, DeckError, RecordError, NoiseRecordError,
            SpectrumError, model_bench.ModelError, replay.ReplayError) as error:
        print(f"{kind}_{mode}: {error}", file=sys.stderr)
        return 1

    print(f"{kind} conversion on transistors, {mode} mode; gain_model, the model_ and replay figures come from "
          "the behavioural model with block parameters from this corner")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
