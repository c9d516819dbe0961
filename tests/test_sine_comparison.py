import json
import math
from pathlib import Path

import numpy as np
import pytest

from rosebay_droop import conversion_bench, model, model_bench, replay, sine_comparison
from rosebay_droop.sine_comparison import SEGMENTS, ComparisonError
from rosebay_droop.spectrum import analyse

SS_HOT = Path(__file__).parent / "cases" / "model_ss_hot.json"
AMPLITUDE = model.FULL_SCALE * 10 ** (-6 / 20)
LENGTH = 2048


def ss_hot_loop(**changes):
    return model.with_changes(model_bench.build_loop(json.loads(SS_HOT.read_text()), "fast"), **changes)


def record(loop, phase, seed):
    frequency = model.coherent_frequency(loop, 17, LENGTH)
    codes = model.simulate(loop, 64 + LENGTH, amplitude=AMPLITUDE, tone_frequency=frequency, phase=phase,
                           jitter=False, noise=False, seed=seed)
    return codes[64:]


def tone_in_noise(noise_rms, seed=1):
    n = np.arange(LENGTH)
    return 0.5 * np.sin(2 * np.pi * 17 * n / LENGTH) + np.random.default_rng(seed).normal(0.0, noise_rms, LENGTH)


def test_segments_split_at_the_notch():
    segments = sine_comparison.segment_bins(17)
    assert segments["below"] == [*range(5, 13), *range(22, 33)]
    assert segments["notch"] == list(range(33, 42))
    assert segments["above"] == list(range(42, 65))
    with pytest.raises(ComparisonError):
        sine_comparison.segment_bins(37)


def test_floor_of_a_tone_in_one_segment():
    # a tone's bins sum to A^2/2, so its segment's mean bin is that over the segment's 23 bins
    n = np.arange(LENGTH)
    samples = 0.5 * np.sin(2 * np.pi * 17 * n / LENGTH) + 0.01 * np.sin(2 * np.pi * 50 * n / LENGTH)
    floors = sine_comparison.floor_power(samples, 17)
    assert floors["above"] == pytest.approx(0.01**2 / 2 / 23, rel=1e-6)
    assert floors["below"] < 1e-12 and floors["notch"] < 1e-12
    assert sine_comparison.dbfs(floors["above"]) == pytest.approx(10 * math.log10(0.01**2 / 23), abs=1e-6)


def reference_around(transistor, floor_offsets_db, sndr_range):
    # a model reference whose floors stand the given dB above the record's, and its SNDR over the phases
    floors = sine_comparison.floor_power(transistor, 17)
    return {"signal_bin": 17, "sndr_db": np.array(sndr_range),
            "floor": {name: np.full(4, floors[name] * 10 ** (floor_offsets_db.get(name, 0) / 10))
                      for name in SEGMENTS}}


def test_confirmation_known_answers():
    transistor = tone_in_noise(3e-3)
    sndr = analyse(transistor, 64)["sndr_db"]
    cases = [({}, (sndr - 1, sndr, sndr + 1), 1), ({"notch": 2.9, "below": -2.9}, (sndr - 1, sndr + 1), 1),
             ({"notch": 3.1}, (sndr - 1, sndr + 1), 0), ({"above": -3.1}, (sndr - 1, sndr + 1), 0),
             ({}, (sndr + 0.1, sndr + 2), 0), ({}, (sndr - 2, sndr - 0.1), 0)]
    for offsets, sndr_range, confirmed in cases:
        figures = sine_comparison.compare(reference_around(transistor, offsets, sndr_range), transistor)
        assert figures["model_confirmed"] == confirmed, (offsets, sndr_range)
        for name in SEGMENTS:
            shown = figures[f"model_floor_{name}_dbfs"] - figures[f"transistor_floor_{name}_dbfs"]
            assert shown == pytest.approx(offsets.get(name, 0), abs=1e-9)
    assert figures["transistor_sndr_db"] == pytest.approx(sndr)
    assert (figures["model_phases_low_db"], figures["model_phases_high_db"]) == pytest.approx((sndr - 2, sndr - 0.1))


def test_model_floor_is_the_power_mean_over_the_phases():
    transistor = tone_in_noise(3e-3)
    reference = reference_around(transistor, {}, (50, 70))
    reference["floor"]["below"] = np.array([1e-10, 1e-8])
    figures = sine_comparison.compare(reference, transistor)
    assert figures["model_floor_below_dbfs"] == pytest.approx(10 * math.log10(2 * 0.505e-8))
    assert figures["model_floor_below_sigma_db"] == pytest.approx(np.std([-100, -80], ddof=1))


def test_loop_without_the_resonator_fails_the_comparison():
    loop = ss_hot_loop()
    frequency = model.coherent_frequency(loop, 17, LENGTH)
    reference = sine_comparison.reference(loop, frequency, AMPLITUDE, 0.3, 17)
    plain = model.with_changes(loop, resonator=0.0, resonator_lag=0.0)
    notch = {"plain": [], "resonant": []}
    confirmed = {"plain": 0, "resonant": 0}
    for k in range(4):
        for name, chosen in (("plain", plain), ("resonant", loop)):
            figures = sine_comparison.compare(reference, record(chosen, 1.1 + 2.3 * k, 40 + k))
            confirmed[name] += figures["model_confirmed"]
            notch[name].append(figures["transistor_floor_notch_dbfs"] - figures["model_floor_notch_dbfs"])

    # Without the notch the record's floor there stands well above the model's; the model's own records
    # scatter about its mean, and one record of a noiseless loop can fall 3 dB off in a segment.
    assert confirmed["plain"] == 0
    assert min(notch["plain"]) > 5
    assert confirmed["resonant"] >= 1
    assert abs(np.mean(notch["resonant"])) < 1.5


def test_short_or_missing_record_fails():
    loop = model.ideal_loop(zero=0.58)
    reference = reference_around(tone_in_noise(3e-3), {}, (50, 70))
    with pytest.raises(ComparisonError):
        sine_comparison.compare(reference, tone_in_noise(3e-3)[:1000])
    with pytest.raises(ComparisonError):
        sine_comparison.record_samples(np.zeros((LENGTH, model.LEVELS)))
    with pytest.raises(ComparisonError):
        sine_comparison.figures(loop, np.zeros((LENGTH + 63, model.LEVELS)), 1e6, AMPLITUDE, 0.0)


def test_record_samples_from_code_bits():
    codes = np.arange(64 + LENGTH) % 8
    bits = (np.arange(model.LEVELS)[None, :] < codes[:, None]).astype(float)
    samples = sine_comparison.record_samples(bits)
    assert samples[:3] == pytest.approx([-1, -5 / 7, -3 / 7])
    assert len(samples) == LENGTH


def test_mismatch_draws_at_the_row_sigmas():
    loop = model.ideal_loop()
    lsb = (loop.thresholds[-1] - loop.thresholds[0]) / 6
    draws = [sine_comparison.with_mismatch(loop, seed) for seed in range(300)]
    dac1 = np.array([draw.dac1 for draw in draws]) / loop.dac1[0] - 1
    dac2 = np.array([draw.dac2 for draw in draws]) / loop.dac2[0] - 1
    offsets = (np.array([draw.thresholds for draw in draws]) - np.array(loop.thresholds)) / lsb
    assert dac1.std() == pytest.approx(0.0007, rel=0.1)
    assert dac2.std() == pytest.approx(0.005, rel=0.1)
    assert offsets.std() == pytest.approx(0.2, rel=0.1)


def test_loss_with_a_known_noise(monkeypatch):
    # 400 nV/rtHz over the 4 MHz band is -51 dBFS, 45 dB under a -6 dBFS tone
    monkeypatch.setattr(sine_comparison, "PHASES", 2)
    loop = model.with_changes(model.ideal_loop(zero=0.58), noise_density=(400e-9) ** 2)
    frequency = model.coherent_frequency(loop, 17, LENGTH)
    budget = sine_comparison.loss(loop, frequency, AMPLITUDE, 0.0, 62.0, 17)
    assert budget["model_noisy_sndr_db"] == pytest.approx(45.0, abs=1.5)
    assert budget["model_loss_db"] == pytest.approx(62.0 - budget["model_noisy_sndr_db"])
    assert budget["record_needed_db"] == pytest.approx(55.0 + budget["model_loss_db"])


def test_figures_of_a_record(monkeypatch):
    monkeypatch.setattr(sine_comparison, "PHASES", 2)
    loop = model.ideal_loop(zero=0.58)
    frequency = model.coherent_frequency(loop, 17, LENGTH)
    codes = model.simulate(loop, 64 + LENGTH, amplitude=AMPLITUDE, tone_frequency=frequency, phase=0.5,
                           jitter=False, noise=False)
    levels = np.rint((codes * model.LEVELS + model.LEVELS) / 2).astype(int)
    bits = (np.arange(model.LEVELS)[None, :] < levels[:, None]).astype(float)
    figures = sine_comparison.figures(loop, bits, frequency, AMPLITUDE, 0.5)
    assert figures["transistor_sndr_db"] == pytest.approx(analyse(codes[64:], 64)["sndr_db"])
    assert figures["record_meets_budget"] == float(figures["transistor_sndr_db"] >= figures["record_needed_db"])
    assert {f"model_floor_{name}_dbfs" for name in SEGMENTS} <= set(figures)


def test_sine_figures_of_the_conversion_bench(monkeypatch):
    # the figures that make sine prints, on a record of the model's own closed loop
    monkeypatch.setattr(sine_comparison, "PHASES", 2)
    loop = model.ideal_loop(zero=0.58)
    frequency = model.coherent_frequency(loop, 17, LENGTH)
    cycles = 64 + LENGTH + 1
    codes, vo2 = model.simulate(loop, cycles, amplitude=AMPLITUDE, tone_frequency=frequency, phase=0.5,
                                jitter=False, noise=False, outputs=True)
    levels = np.rint((codes * model.LEVELS + model.LEVELS) / 2).astype(int)
    bits = np.vstack([(np.array(loop.thresholds) < 0).astype(float),
                      (np.arange(model.LEVELS)[None, :] < levels[:, None]).astype(float)])
    edges = loop.period / 2 + loop.period * np.arange(cycles + 1)
    def input_voltage(at):
        return AMPLITUDE * np.sin(2 * np.pi * frequency * (np.asarray(at) - edges[0]) + 0.5)

    samples = {"edges": edges, "bits": bits, "vo2": vo2, "vin": input_voltage(edges), "input": input_voltage}
    result = replay.replay(loop, samples, [conversion_bench.sine_window()], tone_frequency=frequency)
    figures = conversion_bench.sine_figures(loop, samples, result, frequency)
    assert figures["transistor_sndr_db"] == pytest.approx(analyse(codes[63:63 + LENGTH], 64)["sndr_db"])
    assert figures["sndr_missed_db"] == pytest.approx(0, abs=0.5)
    assert figures["model_phases_low_db"] <= figures["model_phases_high_db"]
    assert {"model_confirmed", "record_needed_db", "model_floor_notch_dbfs", "replayed_sndr_db"} <= set(figures)
