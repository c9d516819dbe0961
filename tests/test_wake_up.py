import math

import numpy as np
import pytest

from rosebay_droop.wake_up import (CODE_LINES, DAC_CURRENTS, VCM, WakeUpError, cycle_means, measure,
                                   mode_change_start, settled_from, valid_codes)

VDD = 1.8
PERIOD = 7.8125e-9
EDGE = 5e-12
CYCLES = 160

FINALS = {"dac1_unit": 5.63e-6, "dac1_return": 19.8e-6, "dac2_unit": 14.3e-6, "dac2_return": 48.0e-6}


def flat(value):
    return lambda cycle: value


def settling(final, start, ratio):
    # the cycle means of a first-order settling: final (1 + start ratio^k)
    return lambda cycle: final * (1 + start * ratio ** max(cycle, 0))


def thermometer(code):
    return [VDD if bit < code else 0.0 for bit in range(7)]


def build(currents=None, vcm=None, codes=None, cycles=CYCLES):
    """A record whose bias figures hold one value for each cycle, from one rising edge to the next.

    Rising edges fall at (k + 1/2) T. The code changes at each falling edge and is read at the next rising
    edge, so the code set at falling edge k + 1 is read at rising edge k + 1.
    """
    currents = {name: flat(value) for name, value in FINALS.items()} | (currents or {})
    vcm = vcm or flat(0.9)
    codes = codes or (lambda cycle: 4)
    rows = []
    for k in range(-1, cycles + 1):
        rise = (k + 0.5) * PERIOD
        fall = (k + 1) * PERIOD
        for at, clock in ((rise - EDGE, 0.0), (rise + EDGE, VDD), (fall - EDGE, VDD), (fall + EDGE, 0.0)):
            cycle = k if at > rise else k - 1
            held = codes(k + 1 if at > fall else k)
            row = {"time": at, "v(clk)": clock, VCM: vcm(cycle)}
            row.update({vector: currents[name](cycle) for name, vector in DAC_CURRENTS.items()})
            row.update(dict(zip(CODE_LINES, thermometer(held) if isinstance(held, int) else held)))
            rows.append(row)
    rows = [row for row in rows if row["time"] >= 0]
    return {name: np.array([row[name] for row in rows]) for name in rows[0]}


def test_cycle_means_of_a_ramp_and_a_square():
    time = np.linspace(0, 4e-9, 401)
    edges = np.array([0, 1e-9, 2e-9, 4e-9])
    assert cycle_means(time, time * 1e9, edges) == pytest.approx([0.5, 1.5, 3.0])
    square = np.where((time % 1e-9) < 0.5e-9, 1.0, 0.0)
    assert cycle_means(time, square, edges[:3]) == pytest.approx([0.5, 0.5], abs=0.01)


def test_settled_from():
    assert settled_from([False, True, False, True, True]) == 3
    assert settled_from([True, True, True]) == 0
    assert settled_from([True, True, False]) == 3


def test_valid_codes():
    time = np.array([0.0, 1.0])
    edges = np.array([0.5])
    good = [np.full(2, level) for level in thermometer(3)]
    assert valid_codes(time, good, edges, VDD).tolist() == [True]
    gap = [np.full(2, level) for level in [VDD, 0.0, VDD, 0, 0, 0, 0]]
    assert valid_codes(time, gap, edges, VDD).tolist() == [False]
    half = [np.full(2, level) for level in [VDD, 0.9, 0, 0, 0, 0, 0]]
    assert valid_codes(time, half, edges, VDD).tolist() == [False]


def test_known_settling():
    # 20 % high, falling by 0.9 a cycle: within 0.1 % once 0.2 * 0.9^k <= 0.001, first at k = 51
    currents = {"dac2_unit": settling(FINALS["dac2_unit"], 0.2, 0.9)}
    figures = measure(build(currents), VDD, 0, CYCLES)
    assert math.log(200) / math.log(1 / 0.9) == pytest.approx(50.3, abs=0.1)
    assert figures["wake_up_dac2_unit_cycles"] == 51
    assert figures["wake_up_dac1_unit_cycles"] == 0
    assert figures["wake_up_cycles"] == 51


def test_vcm_in_millivolts():
    # 4 mV low, falling by 0.8 a cycle: within 0.5 mV once 4 mV * 0.8^k <= 0.5 mV, first at k = 10
    figures = measure(build(vcm=lambda cycle: 0.9 - 0.004 * 0.8 ** max(cycle, 0)), VDD, 0, CYCLES)
    assert figures["wake_up_vcm_cycles"] == 10
    assert figures["wake_up_cycles"] == 10


def test_slowest_figure_in_either_order():
    slow, quick = settling(1.0, 0.2, 0.9), settling(1.0, 0.2, 0.8)
    first = measure(build({"dac1_return": lambda k: 19.8e-6 * slow(k), "dac2_return": lambda k: 48e-6 * quick(k)}),
                    VDD, 0, CYCLES)
    second = measure(build({"dac1_return": lambda k: 19.8e-6 * quick(k), "dac2_return": lambda k: 48e-6 * slow(k)}),
                     VDD, 0, CYCLES)
    assert first["wake_up_cycles"] == second["wake_up_cycles"] == 51
    assert first["wake_up_dac2_return_cycles"] == second["wake_up_dac1_return_cycles"] == 24


def test_invalid_code_read_at_the_rising_edge():
    # a gap in the code set at falling edge 20 is read at rising edge 20, the 21st edge
    codes = lambda cycle: [VDD, 0, VDD, 0, 0, 0, 0] if cycle == 20 else 4
    figures = measure(build(codes=codes), VDD, 0, CYCLES)
    assert figures["wake_up_codes_cycles"] == 21
    assert figures["wake_up_cycles"] == 21


def test_span_from_a_later_edge():
    currents = {"dac2_unit": settling(FINALS["dac2_unit"], 0.2, 0.9)}
    figures = measure(build(currents), VDD, 20, CYCLES - 20)
    assert figures["wake_up_dac2_unit_cycles"] == 31


def test_bad_records_fail():
    record = build()
    del record[DAC_CURRENTS["dac2_return"]]
    with pytest.raises(WakeUpError, match="no @m.xdut.xdac2.xret_p"):
        measure(record, VDD, 0, CYCLES)
    with pytest.raises(WakeUpError, match="clock edges"):
        measure(build(cycles=100), VDD, 0, CYCLES)
    with pytest.raises(WakeUpError, match="too short"):
        measure(build(), VDD, 0, 40)
    garbled = build()
    garbled[VCM][300] = float("nan")
    with pytest.raises(WakeUpError, match="not finite"):
        measure(garbled, VDD, 0, CYCLES)
    dead = build({"dac1_unit": flat(0.0)})
    with pytest.raises(WakeUpError, match="no current"):
        measure(dead, VDD, 0, CYCLES)


def test_mode_change_start():
    record = build(cycles=80)
    time = record["time"]
    record["v(fast)"] = np.where(time > 30.2 * PERIOD, VDD, 0.0)
    first, cycles = mode_change_start(record, VDD)
    assert first == 30
    assert cycles == 80 - 30
    record["v(fast)"] = np.zeros_like(time)
    with pytest.raises(WakeUpError, match="exactly once"):
        mode_change_start(record, VDD)
    del record["v(fast)"]
    with pytest.raises(WakeUpError, match="no v\\(fast\\)"):
        mode_change_start(record, VDD)
