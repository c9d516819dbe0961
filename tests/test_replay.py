import math

import numpy as np
import pytest

from rosebay_droop import model, replay
from rosebay_droop.spectrum import analyse

PERIOD = 7.8125e-9
AMPLITUDE = model.FULL_SCALE * 10 ** (-6 / 20)


def thermometer(codes):
    # code from -1 to +1 as seven bits, the lowest thresholds first
    levels = np.rint((np.asarray(codes) * model.LEVELS + model.LEVELS) / 2).astype(int)
    return (np.arange(model.LEVELS)[None, :] < levels[:, None]).astype(float)


def lsb(loop):
    return (loop.thresholds[-1] - loop.thresholds[0]) / (model.LEVELS - 1)


def closed_loop_record(loop, cycles, error, dc=0.0, amplitude=0.0, frequency=0.0, phase=0.0, reported=1.0):
    """A transistor side made by the model's own closed loop, as replay.sample gives it.

    The error adds to OTA2's output where the comparators sample it and where the record reads it.
    The record reports the input as reported times the input that drove the loop.
    """
    codes, vo2 = model.simulate(loop, cycles, amplitude=amplitude, tone_frequency=frequency, phase=phase, dc=dc,
                                jitter=False, noise=False, spread=False, quantizer_error=error, outputs=True)
    bits = np.vstack([(np.array(loop.thresholds) < 0).astype(float), thermometer(codes)])
    edges = PERIOD / 2 + PERIOD * np.arange(cycles + 1)

    def input_voltage(at):
        return reported * (dc + amplitude * np.sin(2 * math.pi * frequency * (np.asarray(at) - edges[0]) + phase))

    return {"edges": edges, "bits": bits, "vo2": vo2 + error, "vin": input_voltage(edges), "input": input_voltage,
            "codes": codes}


def edge_loop():
    # the loop with rising and falling edges apart and mean transition charges on both DACs
    return model.with_changes(model.ideal_loop(zero=0.58),
                              edges1=model.DacEdges(rise=0.45e-9, fall=0.38e-9, charge_rise=0.01, charge_fall=-0.02),
                              edges2=model.DacEdges(rise=0.42e-9, fall=0.36e-9, charge_rise=-0.01))


def shifted(samples):
    # the bits one edge late against OTA2's output
    late = dict(samples)
    late["bits"] = np.vstack([samples["bits"][:1], samples["bits"][:-1]])
    return late


def test_replay_finds_a_known_error_at_the_quantizer():
    loop = model.ideal_loop(zero=0.58)
    error = 0.2 * lsb(loop) * np.random.default_rng(3).standard_normal(400)
    samples = closed_loop_record(loop, 400, error, dc=0.1)
    found = replay.replay(loop, samples, [(0, 400)])
    assert found["rms_lsb"] == pytest.approx(0.2, rel=0.1)
    assert np.corrcoef(found["difference"], error)[0, 1] > 0.95
    assert np.sqrt(np.mean((found["difference"] - error) ** 2)) / lsb(loop) < 0.06

    # the bits one edge late read several times the error
    assert replay.replay(loop, shifted(samples), [(0, 400)])["rms_lsb"] > 0.6


def test_replay_of_a_tone_with_edges_charges_and_gain():
    # the record reports the input 1 % low, which the fit's gain column takes up
    loop = edge_loop()
    frequency = model.coherent_frequency(loop, 17, 2048)
    error = 0.1 * lsb(loop) * np.random.default_rng(5).standard_normal(600)
    samples = closed_loop_record(loop, 600, error, amplitude=AMPLITUDE, frequency=frequency, phase=0.8,
                                 reported=0.99)
    found = replay.replay(loop, samples, [(0, 600)], tone_frequency=frequency)
    assert found["rms_lsb"] == pytest.approx(0.1, rel=0.1)
    assert np.corrcoef(found["difference"], error)[0, 1] > 0.95

    # the same codes through the loop with one delay for both directions and no charge miss far more
    single = model.with_changes(loop, edges1=None, edges2=None)
    assert replay.replay(single, samples, [(0, 600)], tone_frequency=frequency)["rms_lsb"] > 0.3
    assert replay.replay(loop, shifted(samples), [(0, 600)], tone_frequency=frequency)["rms_lsb"] > 0.6


def test_injection_reproduces_the_record():
    # the error starts at the first replayed cycle, as the injection places it
    loop = model.ideal_loop(zero=0.58)
    frequency = model.coherent_frequency(loop, 17, 2048)
    first, cycles = 64, 64 + 2048
    error = np.zeros(cycles)
    error[first:] = 0.5 * lsb(loop) * np.random.default_rng(7).standard_normal(cycles - first)
    samples = closed_loop_record(loop, cycles, error, amplitude=AMPLITUDE, frequency=frequency, phase=0.4)

    exact = replay.injected_codes(loop, error[first:], first, frequency, AMPLITUDE, 0.4, cycles)
    assert np.array_equal(exact, samples["codes"])
    late = replay.injected_codes(loop, error[first:], first + 1, frequency, AMPLITUDE, 0.4, cycles)
    assert np.mean(late[first:] == samples["codes"][first:]) < 0.8

    # The replay's window starts at the same cycle, and its difference, injected, costs what the error
    # costs the record. The code sequences part after the first decision that the fit's residue turns,
    # so only the SNDR is compared, within the spread of one record.
    found = replay.replay(loop, samples, [(first, cycles - first - 1)], tone_frequency=frequency)
    assert np.corrcoef(found["difference"], error[first:cycles - 1])[0, 1] > 0.99
    missed = replay.sndr_missed(loop, found["difference"], first, frequency, AMPLITUDE, 0.4, first, 2048, 64)
    record = analyse(samples["codes"][first:], 64)["sndr_db"]
    assert missed["replayed_sndr_db"] == pytest.approx(record, abs=1.5)
    assert missed["missed_db"] > 3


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
