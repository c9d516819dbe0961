import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rosebay_droop import dac_edges
from rosebay_droop.dac_edges import EdgeError, current_vector, measure

PERIOD = 7.8125e-9
VDD = 1.8
UNIT = 5.6e-6
STEP = 10e-12
CYCLES = 30
ROOT = Path(__file__).resolve().parent.parent


def codes(cycles=CYCLES, swing=3.9):
    """A code for each half period after a falling edge: a sine over the seven units, seen as levels."""
    phase = 2 * math.pi * np.arange(cycles) / 7.31
    return np.clip(np.floor(3.5 + swing * np.sin(phase) + 0.5), 0, 7).astype(int)


def switch_pair(time, edges, bits, rise, fall, bump=0.0, width=60e-12, tail=0.0):
    """The two switch currents of one unit that changes sides rise or fall after each falling edge.

    Each transition is a 40 ps ramp centred on its crossing, plus a Gaussian of area bump (A s) 400 ps
    after it on the differential current, signed with the direction, and tail (A s) added to every
    transition alike.
    """
    differential = np.full_like(time, UNIT if bits[0] else -UNIT)
    for edge, before, after in zip(edges[1:], bits[:-1], bits[1:]):
        if before == after:
            continue
        direction = 1 if after > before else -1
        crossing = edge + (rise if direction > 0 else fall)
        differential += 2 * direction * UNIT * np.clip((time - crossing) / 40e-12 + 0.5, 0, 1)
        shape = np.exp(-0.5 * ((time - crossing - 400e-12) / width) ** 2) / (width * math.sqrt(2 * math.pi))
        differential += (direction * bump + tail) * shape
    positive = UNIT + differential / 2
    negative = UNIT - differential / 2
    return positive, negative


def write_record(path, rise=(0.40e-9, 0.30e-9), fall=(0.34e-9, 0.28e-9), bump=0.0, tail=0.0, cycles=CYCLES,
                 drop=None, line_shift=None, jitter=0.0, wide_unit=None, weight=1.1, drift=0.0, swing=3.9):
    time = np.arange(0, (cycles + 0.5) * PERIOD, STEP)
    # clock rising at half a period, 100 ps edges
    phase = np.mod(time - PERIOD / 2, PERIOD)
    clock = np.interp(phase, [0, 100e-12, PERIOD / 2, PERIOD / 2 + 100e-12, PERIOD], [0, VDD, VDD, 0, 0])
    edges = np.arange(cycles + 1) * PERIOD + 50e-12
    levels = codes(cycles + 1, swing)
    columns = {"time": time, "v(clk)": clock}
    rng = np.random.default_rng(1)
    for unit in range(7):
        bits = (levels > unit).astype(int)
        # the code line changes 150 ps after the falling edge
        line = np.zeros_like(time)
        # with line_shift, unit 2's line makes its first change after the fifth falling edge that late
        changes = [k for k in range(6, len(bits)) if bits[k] != bits[k - 1]]
        for k, (edge, bit) in enumerate(zip(edges, bits)):
            shift = line_shift if line_shift and unit == 2 and k == changes[0] else 150e-12
            line = np.where(time >= edge + shift, VDD * bit, line)
        columns[f"v(d{unit})"] = line
        for dac in (1, 2):
            extra = jitter * rng.standard_normal()
            positive, negative = switch_pair(time, edges, bits, rise[dac - 1] + extra, fall[dac - 1] + extra, bump, tail=tail)
            scale = weight if (dac, unit) == wide_unit else 1.0
            # with drift, every unit current starts that much high and settles linearly over the record
            scale = scale * (1 + drift * (1 - time / time[-1]))
            columns[current_vector(dac, unit, "p")] = scale * positive
            columns[current_vector(dac, unit, "n")] = scale * negative
    if drop:
        del columns[drop]
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, fmt="%.9e", header=" ".join(names), comments="")
    return path


def test_instants_and_skew(tmp_path):
    figures = measure(write_record(tmp_path / "record.txt"), VDD)
    assert figures["dac1_rise_ns"] == pytest.approx(0.40, abs=1e-3)
    assert figures["dac1_fall_ns"] == pytest.approx(0.34, abs=1e-3)
    assert figures["dac1_skew_ps"] == pytest.approx(60, abs=1)
    assert figures["dac2_rise_ns"] == pytest.approx(0.30, abs=1e-3)
    assert figures["dac2_skew_ps"] == pytest.approx(20, abs=1)
    assert figures["dac1_rise_spread_ps"] < 0.5
    assert figures["dac1_transitions"] >= 40


def test_skew_is_never_negative(tmp_path):
    figures = measure(write_record(tmp_path / "record.txt", rise=(0.30e-9, 0.30e-9), fall=(0.35e-9, 0.30e-9)), VDD)
    assert figures["dac1_skew_ps"] == pytest.approx(50, abs=1)
    assert figures["dac2_skew_ps"] < 1


def test_clean_steps_carry_no_charge(tmp_path):
    figures = measure(write_record(tmp_path / "record.txt"), VDD)
    for dac in (1, 2):
        assert abs(figures[f"dac{dac}_charge_rise"]) < 1e-4
        assert abs(figures[f"dac{dac}_charge_fall"]) < 1e-4
        assert figures[f"dac{dac}_charge_rms"] < 1e-4


def test_charge_in_unit_charges(tmp_path):
    # 1 % of a unit's charge in a period with the sign of the direction, and 0.5 % on every transition
    unit_charge = UNIT * PERIOD
    figures = measure(write_record(tmp_path / "record.txt", bump=0.01 * unit_charge, tail=0.005 * unit_charge), VDD)
    assert figures["dac1_charge_rise"] == pytest.approx(0.015, abs=2e-4)
    assert figures["dac1_charge_fall"] == pytest.approx(-0.005, abs=2e-4)
    assert figures["dac1_charge_rms"] < 2e-4


def test_spread_of_instants(tmp_path):
    figures = measure(write_record(tmp_path / "record.txt", jitter=10e-12), VDD)
    assert 3 < figures["dac1_rise_spread_ps"] < 20
    assert 3 < figures["dac1_fall_spread_ps"] < 20


def test_missing_vector_fails(tmp_path):
    path = write_record(tmp_path / "record.txt", drop=current_vector(1, 4, "n"))
    with pytest.raises(EdgeError, match="no vector"):
        measure(path, VDD)


def test_code_edge_without_its_crossing_fails(tmp_path):
    # unit 2's code line changes a period late once, so its current crossings do not match the line
    path = write_record(tmp_path / "record.txt", line_shift=PERIOD + 150e-12)
    with pytest.raises(EdgeError, match="code-line edges"):
        measure(path, VDD)


def test_unit_that_never_toggles_fails(tmp_path):
    # a sine that stays inside the outer thresholds leaves units 0 and 6 still
    path = write_record(tmp_path / "record.txt", swing=2.9)
    with pytest.raises(EdgeError, match="unit 0: 0 rising transitions"):
        measure(path, VDD)


def test_pooled_figures_without_every_unit(tmp_path):
    path = write_record(tmp_path / "record.txt", swing=2.9, cycles=40)
    with pytest.raises(EdgeError, match="unit 0: 0 rising transitions"):
        measure(path, VDD)
    figures = measure(path, VDD, unit_minimum=0)
    assert figures["dac1_rise_ns"] == pytest.approx(0.40, abs=0.02)
    assert figures["dac1_skew_ps"] == pytest.approx(60, abs=20)


def test_strong_unit_keeps_the_figures(tmp_path):
    # a unit's weight is dac_match's figure, and its charge is read against its own step
    plain = measure(write_record(tmp_path / "plain.txt"), VDD)
    strong = measure(write_record(tmp_path / "strong.txt", wide_unit=(1, 5)), VDD)
    for name in ("dac1_rise_ns", "dac1_fall_ns", "dac1_charge_rise", "dac1_charge_rms"):
        assert strong[name] == pytest.approx(plain[name], rel=1e-3, abs=1e-6)


def test_missing_unit_device_fails(tmp_path):
    path = write_record(tmp_path / "record.txt", wide_unit=(1, 5), weight=0.4)
    with pytest.raises(EdgeError, match="median step"):
        measure(path, VDD)


def test_unsettled_bias_fails(tmp_path):
    path = write_record(tmp_path / "record.txt", drift=0.15)
    with pytest.raises(EdgeError, match="against the unit's median"):
        measure(path, VDD)


def test_late_crossing_fails(tmp_path):
    path = write_record(tmp_path / "record.txt", rise=(4.2e-9, 0.3e-9))
    with pytest.raises(EdgeError, match="past the next rising edge"):
        measure(path, VDD)


def test_too_few_transitions_fail(tmp_path):
    path = write_record(tmp_path / "record.txt", cycles=12)
    with pytest.raises(EdgeError, match="fewer than"):
        measure(path, VDD)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("time v(clk)\n0 0\n1e-9 1.8 5\n2e-9 0\n")
    with pytest.raises(EdgeError, match="garbled|values a row"):
        measure(path, VDD)


def test_crossings_interpolate_and_sign():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([-1.0, 1.0, 0.0, 0.0, -2.0])
    times, directions = dac_edges.crossings(time, values)
    assert list(times) == pytest.approx([0.5, 3.0])
    assert list(directions) == [1, -1]


def test_main_prints_every_name_and_fails_without_a_record(tmp_path):
    write_record(tmp_path / dac_edges.RECORD)
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD), "PYTHONPATH": str(ROOT)}
    result = subprocess.run([sys.executable, "-m", "rosebay_droop.dac_edges"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    printed = {line.split(" = ")[0] for line in result.stdout.splitlines() if " = " in line}
    for dac in (1, 2):
        for name in ("rise_ns", "fall_ns", "rise_spread_ps", "fall_spread_ps", "skew_ps", "charge_rise",
                     "charge_fall", "charge_rms", "transitions"):
            assert f"dac{dac}_{name}" in printed
    (tmp_path / dac_edges.RECORD).unlink()
    result = subprocess.run([sys.executable, "-m", "rosebay_droop.dac_edges"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
