import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from rosebay_droop import model, model_bench, sine_codes
from rosebay_droop.dc_codes import measure as measure_codes
from rosebay_droop.dc_codes import read_record as read_codes
from rosebay_droop.spectrum import analyse, power_spectrum

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
DOC = ROOT / "doc"
MODEL_RUN = BUILD / "plots/model/spec/model/tt"
LOOP_RUN = BUILD / "plots/ota1_loop/spec/ota1_loop/tt"
DC_RUN = BUILD / "plots/dc_fast/spec/dc_fast/tt"
MODES = ("fast", "slow")
SIZE = (6.4, 3.6)
VDD = 1.8


def model_figures():
    return json.loads((MODEL_RUN / "model_parameters.json").read_text())


def sine_run(mode):
    return BUILD / f"sine_{mode}/spec/sine_{mode}/tt/sine_codes.txt"


def transistor_samples(mode):
    return sine_codes.output_samples(read_codes(sine_run(mode)), VDD)


def spectrum_plot(figures):
    figure, axes = plt.subplots(1, 2, figsize=(9.6, 3.6), sharey=True)
    for axis, mode in zip(axes, MODES):
        loop = model_bench.build_loop(figures, mode)
        samples = model_bench.sine_record(loop, 1, tone_bin=model_bench.SHORT_TONE_BIN,
                                          length=model_bench.SHORT_RECORD_LENGTH)
        power, _ = power_spectrum(samples, "blackman_harris")
        bins = np.arange(len(power))
        band = model_bench.SHORT_RECORD_LENGTH // (2 * model_bench.OVERSAMPLING_RATIO)
        model_sndr = analyse(samples, band)["sndr_db"]
        if sine_run(mode).exists():
            transistors = transistor_samples(mode)
            transistor_power, _ = power_spectrum(transistors, "blackman_harris")
            transistor_sndr = analyse(transistors, band)["sndr_db"]
            axis.semilogx(bins[1:] / len(transistors), 10 * np.log10(np.maximum(2 * transistor_power[1:], 1e-30)),
                          lw=0.7, label=f"transistors, schematic, ota1 extracted ({transistor_sndr:.1f} dB)")
        else:
            # A sine run takes hours, so a missing one is said on the plot rather than stopping it.
            axis.text(0.02, 0.05, "transistor run not finished", transform=axis.transAxes, fontsize=7)
        axis.semilogx(bins[1:] / len(samples), 10 * np.log10(np.maximum(2 * power[1:], 1e-30)), lw=0.7,
                      label=f"model with noise and jitter ({model_sndr:.1f} dB)")
        axis.axvline(band / len(samples), color="grey", lw=0.6, ls="--")
        axis.set_title(f"{mode} mode, -6 dBFS tone, tt")
        axis.set_xlabel("frequency / sample rate")
        axis.set_ylim(-140, 5)
        axis.grid(True, which="both", lw=0.3)
        axis.legend(fontsize=7, loc="lower right")
    axes[0].set_ylabel("power (dBFS, Blackman-Harris)")
    save(figure, "spectrum.png")


def level_plot(figures):
    figure, axis = plt.subplots(figsize=SIZE)
    levels = np.arange(-60, 1, 6.0)
    for mode in MODES:
        loop = model_bench.build_loop(figures, mode)
        band = model_bench.RECORD_LENGTH // (2 * model_bench.OVERSAMPLING_RATIO)
        sndr = [analyse(model_bench.sine_record(loop, 1, amplitude_dbfs=level), band)["sndr_db"] for level in levels]
        axis.plot(levels, sndr, marker="o", ms=3, label=f"{mode} mode")
    axis.axhline(54, color="grey", lw=0.6, ls="--")
    finish(figure, axis, "input level (dBFS)", "SNDR (dB)", "SNDR against input level, model at tt", "sndr_level.png")


def transfer_plot(figures):
    figure, axis = plt.subplots(figsize=SIZE)
    loop = model_bench.build_loop(figures, "fast")
    inputs = np.linspace(-0.9, 0.9, 37)
    cycles = model_bench.DC_SETTLING + model_bench.DC_MEASURED
    means = []
    for level in inputs:
        codes = model.simulate(loop, cycles, dc=level * model.FULL_SCALE, jitter=False, noise=False)
        means.append(codes[model_bench.DC_SETTLING:].mean())
    axis.plot(inputs, np.array(means) - inputs, marker="o", ms=3, label="model, fast mode")
    codes = measure_codes(read_codes(DC_RUN / "dc_codes.txt"), VDD, model_bench.DC_LEAD_IN["fast"],
                          model_bench.DC_SETTLING)
    axis.plot([0.5, -0.5], [codes["signed_error_pos_pct"] / 50, codes["signed_error_neg_pct"] / 50], "s",
              label="transistors, schematic with extracted ota1")
    finish(figure, axis, "input (full scale)", "mean code less input (full scale)",
           "DC transfer error, mean of 96 codes after the wake-up, tt", "dc_transfer.png")


def loop_gain_plot():
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for case, label in (("1", "fast mode"), ("4", "slow mode")):
        path = LOOP_RUN / f"ota1_loop_gain_{case}.txt"
        rows = np.array([[float(word) for word in line.split()] for line in path.read_text().splitlines()[1:]
                         if line.strip()])
        gain.semilogx(rows[:, 0], rows[:, 1], label=label)
        phase.semilogx(rows[:, 0], rows[:, 2], label=label)
    gain.axhline(0, color="grey", lw=0.6)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (degrees)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_title("OTA1 differential loop gain, Tian's method, extracted ota1 at tt")
    for axis in (gain, phase):
        axis.grid(True, which="both", lw=0.3)
        axis.legend(fontsize=8)
    save(figure, "ota1_loop_gain.png")


def finish(figure, axis, xlabel, ylabel, title, name):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=8)
    save(figure, name)


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=100)
    plt.close(figure)


def main():
    figures = model_figures()
    level_plot(figures)
    transfer_plot(figures)
    loop_gain_plot()
    spectrum_plot(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
