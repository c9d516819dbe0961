import math
import os
import sys
from pathlib import Path

import numpy as np

from rosebay_droop import model, model_bench, output_current, replay, sine_codes, wake_up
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


def measured_spans(edges, windows):
    """Time spans of the measured windows, each from its first sampling edge to a period after its last."""
    spans = []
    for first, count in windows:
        if first < 0 or count < 1 or first + count >= len(edges):
            raise replay.ReplayError(f"window of {count} cycles from {first} does not fit {len(edges)} edges")
        last = float(edges[first + count])
        spans.append((float(edges[first]), 2 * last - float(edges[first + count - 1])))
    return spans


def current_ratios(record, devices, spans):
    """Peak output current against the standing current over the spans, worse side of each amplifier.

    The peak is the largest of the spans' and the standing current their mean weighted by length.
    """
    figures = {}
    for cell in AMPLIFIERS:
        sides = []
        for node in OUTPUT_NODES:
            parts = [output_current.measure(record["time"], record, devices[cell, node], start, stop)
                     for start, stop in spans]
            lengths = [stop - start for start, stop in spans]
            peak = max(part["peak_ua"] for part in parts)
            standing = sum(part["standing_ua"] * length for part, length in zip(parts, lengths)) / sum(lengths)
            sides.append({"peak_ua": peak, "standing_ua": standing, "ratio": peak / standing})
        worst = max(sides, key=lambda side: side["ratio"])
        figures[f"{cell}_peak_ua"] = worst["peak_ua"]
        figures[f"{cell}_standing_ua"] = worst["standing_ua"]
        figures[f"{cell}_current_ratio"] = worst["ratio"]
    return figures


def check_counts(deck_figures, mode):
    """The deck's lead-in, settling and measured cycles against the ones that the windows and the model use."""
    expected = {"lead_in_cycles": model_bench.DC_LEAD_IN[mode], "settle_cycles": model_bench.DC_SETTLING,
                "measured_cycles": model_bench.DC_MEASURED}
    for name, count in expected.items():
        if name not in deck_figures:
            raise DeckError(f"the conversion printed no {name}")
        if deck_figures[name] != count:
            raise DeckError(f"the deck's {name} is {deck_figures[name]:g}, the bench's {count}")


def dc_figures(folder, vdd, loop, mode, deck_figures):
    figures = dict(measure_codes(read_codes(folder / "dc_codes.txt"), vdd, model_bench.DC_LEAD_IN[mode],
                                 model_bench.DC_SETTLING))
    for name in ("power_mw", "eld_ns"):
        if name not in deck_figures:
            raise DeckError(f"the conversion printed no {name}")
        figures[name] = deck_figures[name]
    if mode == "fast":
        positive = (2 * figures["mean_code_pos"] - model.LEVELS) / model.LEVELS
        negative = (2 * figures["mean_code_neg"] - model.LEVELS) / model.LEVELS
        transistor_gain = positive - negative
        model_gain = model_bench.model_gain(loop, mode)
        figures["gain_model"] = model_gain
        figures["gain_transistor"] = transistor_gain
        figures["gain_error_pct"] = 100 * abs(model_gain / transistor_gain - 1)
    return figures


def dc_windows(mode):
    # the measured cycles of each input, each replayed on its own, ending one edge before the record
    step = model_bench.DC_LEAD_IN[mode] + model_bench.DC_MEASURED
    return [(model_bench.DC_LEAD_IN[mode], model_bench.DC_MEASURED - 1),
            (step + model_bench.DC_SETTLING, model_bench.DC_MEASURED - 1)]


def dc_wake_up(record, vdd, mode):
    """The wake-up from the operating point, over the lead-in and the first measured window.

    The wake-up must end within the lead-in, or the first window would measure a circuit still settling.
    """
    lead_in = model_bench.DC_LEAD_IN[mode]
    figures = wake_up.measure(record, vdd, 0, lead_in + model_bench.DC_MEASURED)
    if figures["wake_up_cycles"] > lead_in:
        raise wake_up.WakeUpError(f"the circuit wakes up in {figures['wake_up_cycles']} cycles, after the "
                                  f"lead-in of {lead_in}")
    return figures


def window_rms(result, windows):
    """The replay's rms difference in each window, in LSB."""
    counts = [count for _, count in windows]
    if sum(counts) != len(result["difference"]) or min(counts) < 1:
        raise replay.ReplayError(f"the replay's {len(result['difference'])} differences do not fill windows of {counts}")
    pieces = np.split(result["difference"], np.cumsum(counts)[:-1])
    return [float(np.sqrt(np.mean(piece**2)) / result["lsb"]) for piece in pieces]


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
                            edit=with_currents(devices) if kind == "dc" else None)
    record = replay.read_columns(folder / RECORD)

    samples = replay.sample(record, vdd)
    if kind == "dc":
        check_counts(deck_figures, mode)
        figures = dc_wake_up(record, vdd, mode)
        windows = dc_windows(mode)
        figures.update(current_ratios(record, devices, measured_spans(samples["edges"], windows)))
        result = replay.replay(loop, samples, windows)
        figures["replay_pos_lsb"], figures["replay_neg_lsb"] = window_rms(result, windows)
        figures.update(dc_figures(folder, vdd, loop, mode, deck_figures))
    else:
        if deck_figures.get("lead_in_cycles") != sine_codes.SETTLING_CYCLES:
            raise DeckError(f"the deck's lead-in is {deck_figures.get('lead_in_cycles')}, the bench's "
                            f"{sine_codes.SETTLING_CYCLES}")
        figures = {}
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
