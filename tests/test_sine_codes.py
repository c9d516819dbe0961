import math

import numpy as np
import pytest

from rosebay_droop.dc_codes import COLUMNS, RecordError, read_record
from rosebay_droop.sine_codes import RECORD_LENGTH, SETTLING_CYCLES, output_samples
from rosebay_droop.spectrum import analyse

VDD = 1.8
PERIOD = 7.8125e-9
POINTS_PER_CYCLE = 4


def first_order_codes(amplitude, cycles, total):
    # an 8-level first-order modulator as a source of codes with a known tone
    state, codes = 0.0, []
    for n in range(total):
        value = amplitude * math.sin(2 * math.pi * cycles * (n - SETTLING_CYCLES) / RECORD_LENGTH)
        code = min(7, max(0, round((state + value + 1) * 3.5)))
        codes.append(code)
        state += value - (2 * code - 7) / 7
    return codes


def write_record(path, codes):
    lines = [" ".join(COLUMNS)]
    for cycle, code in enumerate(codes):
        for point in range(POINTS_PER_CYCLE):
            time = (cycle + point / POINTS_PER_CYCLE) * PERIOD
            clock = VDD if point == POINTS_PER_CYCLE // 2 else 0.0
            bits = [VDD if bit < code else 0.0 for bit in range(7)]
            lines.append(" ".join(f"{value:.9e}" for value in [time, clock, 0.9, 0.9, 0.4, *bits]))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_tone_through_the_record(tmp_path):
    amplitude = 10 ** (-6 / 20)
    codes = first_order_codes(amplitude, 17, SETTLING_CYCLES + RECORD_LENGTH + 1)
    samples = output_samples(read_record(write_record(tmp_path / "record.txt", codes)), VDD)
    assert len(samples) == RECORD_LENGTH
    figures = analyse(samples, RECORD_LENGTH // 32)
    assert figures["signal_bin"] == 17
    assert figures["signal_dbfs"] == pytest.approx(-6.0, abs=0.1)
    assert figures["sndr_db"] > 30


def test_short_record_fails(tmp_path):
    codes = first_order_codes(0.5, 17, SETTLING_CYCLES + RECORD_LENGTH // 2)
    with pytest.raises(RecordError):
        output_samples(read_record(write_record(tmp_path / "record.txt", codes)), VDD)


def test_code_line_between_levels_fails(tmp_path):
    path = write_record(tmp_path / "record.txt", first_order_codes(0.5, 17, SETTLING_CYCLES + RECORD_LENGTH + 1))
    lines = path.read_text().split("\n")
    words = lines[1 + 100 * POINTS_PER_CYCLE + POINTS_PER_CYCLE // 2].split()
    words[-1] = f"{VDD / 2:.9e}"
    lines[1 + 100 * POINTS_PER_CYCLE + POINTS_PER_CYCLE // 2] = " ".join(words)
    path.write_text("\n".join(lines))
    with pytest.raises(RecordError):
        output_samples(read_record(path), VDD)
