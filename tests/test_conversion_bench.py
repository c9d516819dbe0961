import numpy as np
import pytest
from test_replay import closed_loop_record
from test_wake_up import CYCLES, FINALS, VDD, build, settling

from rosebay_droop import conversion_bench, model, model_bench, replay, wake_up
from rosebay_droop.decks import DeckError

PERIOD = 7.8125e-9
PMOS = "sky130_fd_pr__pfet_01v8_lvt"
NMOS = "sky130_fd_pr__nfet_01v8"


def test_window_rms_in_window_order():
    for first, second in ((0.3, 0.1), (0.1, 0.3)):
        result = {"difference": np.concatenate([np.full(95, first), -np.full(95, second)]), "lsb": 0.5}
        assert conversion_bench.window_rms(result, [(64, 95), (256, 95)]) == pytest.approx([first / 0.5, second / 0.5])
    with pytest.raises(replay.ReplayError):
        conversion_bench.window_rms(result, [(64, 95), (256, 96)])


def test_window_rms_finds_a_difference_in_one_window():
    loop = model.ideal_loop()
    samples = closed_loop_record(loop, 200, np.zeros(200), dc=0.1)
    lsb = (loop.thresholds[-1] - loop.thresholds[0]) / 6
    error = np.zeros(200)
    error[110:190] = 0.2 * lsb * np.random.default_rng(5).standard_normal(80)
    windows = [(10, 80), (110, 80)]
    result = replay.replay(loop, dict(samples, vo2=samples["vo2"] + error), windows)
    clean, noisy = conversion_bench.window_rms(result, windows)
    assert clean < 1e-6
    assert noisy == pytest.approx(0.2, rel=0.15)


def test_measured_spans():
    edges = PERIOD * (0.5 + np.arange(20))
    spans = conversion_bench.measured_spans(edges, [(3, 4), (10, 8)])
    assert np.ravel(spans) == pytest.approx(PERIOD * np.array([3.5, 8.5, 10.5, 19.5]))
    with pytest.raises(replay.ReplayError):
        conversion_bench.measured_spans(edges, [(10, 10)])


def current_record(peak_at):
    # 100 uA standing in the PMOS and the NMOS of each output, and a 60 uA sourcing peak at one instant
    time = np.linspace(0, 40e-9, 4001)
    pmos = np.full_like(time, 100e-6)
    pmos[np.argmin(np.abs(time - peak_at))] += 60e-6
    record = {"time": time, "p": pmos, "n": np.full_like(time, 100e-6), "q": np.full_like(time, 100e-6),
              "m": np.full_like(time, 100e-6)}
    devices = {("ota1", "outp"): [("p", PMOS, "d"), ("n", NMOS, "d")], ("ota1", "outn"): [("q", PMOS, "d"), ("m", NMOS, "d")],
               ("ota2", "outp"): [("q", PMOS, "d"), ("m", NMOS, "d")], ("ota2", "outn"): [("q", PMOS, "d"), ("m", NMOS, "d")]}
    return record, devices


def test_current_ratio_over_the_spans_only():
    spans = [(5e-9, 15e-9), (25e-9, 35e-9)]
    inside, devices = current_record(30e-9)
    figures = conversion_bench.current_ratios(inside, devices, spans)
    assert figures["ota1_peak_ua"] == pytest.approx(60)
    assert figures["ota1_current_ratio"] == pytest.approx(60 / 100, rel=0.01)
    assert figures["ota2_peak_ua"] == pytest.approx(0)
    between, devices = current_record(20e-9)
    assert conversion_bench.current_ratios(between, devices, spans)["ota1_peak_ua"] == pytest.approx(0)


def test_counts_must_match_the_deck():
    counts = {"lead_in_cycles": model_bench.DC_LEAD_IN["slow"], "settle_cycles": model_bench.DC_SETTLING,
              "measured_cycles": model_bench.DC_MEASURED}
    conversion_bench.check_counts(counts, "slow")
    with pytest.raises(DeckError, match="lead_in_cycles"):
        conversion_bench.check_counts(dict(counts, lead_in_cycles=counts["lead_in_cycles"] + 1), "slow")
    with pytest.raises(DeckError, match="no settle_cycles"):
        conversion_bench.check_counts({"lead_in_cycles": counts["lead_in_cycles"], "measured_cycles": 96}, "slow")


def test_windows_follow_the_counts():
    lead_in = model_bench.DC_LEAD_IN["fast"]
    step = lead_in + model_bench.DC_MEASURED
    assert conversion_bench.dc_windows("fast") == [(lead_in, 95), (step + model_bench.DC_SETTLING, 95)]


def test_wake_up_after_the_lead_in_fails(monkeypatch):
    # 20 % high, falling by 0.9 a cycle, wakes in 51 cycles
    monkeypatch.setitem(model_bench.DC_LEAD_IN, "slow", 56)
    monkeypatch.setattr(model_bench, "DC_MEASURED", CYCLES - 56)
    record = build({"dac2_return": settling(FINALS["dac2_return"], 0.2, 0.9)})
    assert conversion_bench.dc_wake_up(record, VDD, "slow")["wake_up_cycles"] == 51
    monkeypatch.setitem(model_bench.DC_LEAD_IN, "slow", 48)
    monkeypatch.setattr(model_bench, "DC_MEASURED", CYCLES - 48)
    with pytest.raises(wake_up.WakeUpError, match="after the lead-in of 48"):
        conversion_bench.dc_wake_up(record, VDD, "slow")
