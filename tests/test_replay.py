import math

import numpy as np
import pytest

from rosebay_droop import model, replay

PERIOD = 7.8125e-9


def thermometer(codes):
    # code from -1 to +1 as seven bits, the lowest thresholds first
    levels = np.rint((np.asarray(codes) * model.LEVELS + model.LEVELS) / 2).astype(int)
    return (np.arange(model.LEVELS)[None, :] < levels[:, None]).astype(float)


def closed_loop_samples(loop, cycles, dc, state=None, offsets=(0.0, 0.0)):
    codes = model.simulate(loop, cycles + 1, dc=dc, jitter=False, noise=False)
    bits = np.vstack([thermometer(codes[:1]) * 0 + (np.array(loop.thresholds) < 0), thermometer(codes)])[:cycles + 1]
    edges = PERIOD / 2 + PERIOD * np.arange(cycles + 1)
    inputs = np.full((cycles, 2), dc)
    vo2 = model.replay(loop, bits, inputs, state=state, offsets=offsets)
    return {"edges": edges, "bits": bits, "vo2": vo2, "vin": np.full(cycles + 1, dc),
            "input": lambda at: np.full(np.shape(at), dc)}


def test_model_codes_replay_without_difference():
    loop = model.ideal_loop()
    state = np.zeros(len(model.STATES))
    state[model.STATES.index("vo1")] = 0.05
    state[model.STATES.index("vc2")] = -0.02
    samples = closed_loop_samples(loop, 120, 0.1, state=state, offsets=(2e-3, 0.3e-6))
    result = replay.replay(loop, samples, [(0, 120)])
    assert result["rms_lsb"] < 1e-6


def test_known_difference_is_found_and_scales():
    loop = model.ideal_loop()
    samples = closed_loop_samples(loop, 200, -0.08)
    lsb = (loop.thresholds[-1] - loop.thresholds[0]) / 6
    error = 0.2 * lsb * np.random.default_rng(3).standard_normal(200)
    found = []
    for scale in (1, 2):
        changed = dict(samples, vo2=samples["vo2"] + scale * error)
        found.append(replay.replay(loop, changed, [(0, 200)])["rms_lsb"])
    assert found[0] == pytest.approx(0.2, rel=0.1)
    assert found[1] == pytest.approx(2 * found[0], rel=1e-6)


def record(cycles=40, vdd=1.8, undecided=None):
    index = np.arange(cycles * 32)
    time = index * PERIOD / 32
    table = {"time": time, "v(clk)": np.where(index % 32 >= 16, vdd, 0.0),
             "v(inp)": 0.9 + 0.05 + 0 * time, "v(inn)": 0.9 - 0.05 + 0 * time,
             "v(xdut.out2p)": 0.9 + 0.1 * time / time[-1], "v(xdut.out2n)": 0.9 - 0.1 * time / time[-1]}
    cycle = index // 32
    for bit in range(model.LEVELS):
        table[f"v(d{bit})"] = np.where(cycle % 7 > bit, vdd, 0.0)
    if undecided is not None:
        table["v(d3)"] = np.where(cycle == undecided, vdd / 2, table["v(d3)"])
    return table


def test_sample_reads_edges_codes_and_output():
    samples = replay.sample(record(), 1.8)
    assert samples["edges"][0] == pytest.approx((0 + 15.5 / 32) * PERIOD)
    assert np.diff(samples["edges"]) == pytest.approx(PERIOD)
    codes = samples["bits"].sum(axis=1)
    cycles = np.floor(samples["edges"] / PERIOD).astype(int)
    assert list(codes) == list(cycles % 7)
    expected = 0.2 * samples["edges"][:-1] / (40 * PERIOD - PERIOD / 32)
    assert samples["vo2"] == pytest.approx(expected, rel=1e-3)
    assert samples["vin"] == pytest.approx(0.1)


def test_record_faults_fail():
    with pytest.raises(replay.ReplayError):
        replay.sample(record(undecided=20), 1.8)
    broken = record()
    del broken["v(xdut.out2n)"]
    with pytest.raises(replay.ReplayError):
        replay.sample(broken, 1.8)
    with pytest.raises(replay.ReplayError):
        replay.sample(record(cycles=10), 1.8)
    samples = replay.sample(record(), 1.8)
    with pytest.raises(replay.ReplayError):
        replay.replay(model.ideal_loop(), samples, [(30, 16)])


def test_columns_garbled_or_truncated(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("time v(clk)\n0 0\n1e-9 1.8\n2e-9 x\n")
    with pytest.raises(replay.ReplayError):
        replay.read_columns(path)
    path.write_text("time v(clk)\n0 0\n1e-9\n2e-9 1.8\n")
    with pytest.raises(replay.ReplayError):
        replay.read_columns(path)
    path.write_text("time v(clk)\n0 0\n1e-9 1.8\n2e-9 0\n")
    assert list(replay.read_columns(path)["v(clk)"]) == [0, 1.8, 0]


def test_tone_fit_known_answer():
    edges = PERIOD * np.arange(300)
    frequency = 17 / (2048 * PERIOD)
    vin = 0.2 * np.sin(2 * math.pi * frequency * edges + 0.7) + 0.003
    amplitude, phase, offset = replay.fit_tone(edges, vin, frequency)
    assert (amplitude, phase, offset) == pytest.approx((0.2, 0.7, 0.003), abs=1e-9)


def test_sndr_missed_by_the_difference():
    loop = model.ideal_loop()
    frequency = model.coherent_frequency(loop, 17, 2048)
    amplitude = model.FULL_SCALE * 10 ** (-6 / 20)
    lsb = (loop.thresholds[-1] - loop.thresholds[0]) / 6
    none = replay.sndr_missed(loop, np.zeros(2047), 64, frequency, amplitude, 0.3, 64, 2048, 64)
    assert none["missed_db"] == 0
    large = lsb * np.random.default_rng(5).standard_normal(2047)
    assert replay.sndr_missed(loop, large, 64, frequency, amplitude, 0.3, 64, 2048, 64)["missed_db"] > 5


def test_phase_spread_orders_its_figures():
    loop = model.ideal_loop()
    frequency = model.coherent_frequency(loop, 17, 2048)
    spread = replay.phase_spread(loop, frequency, 0.2, 0.0, 64, 2048, 64, count=4)
    assert spread["low_db"] <= spread["mean_db"] <= spread["high_db"]
    assert 50 < spread["mean_db"] < 70
