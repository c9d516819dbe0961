import pytest

from rosebay_droop.dc_codes import COLUMNS, RecordError, measure, read_record

VDD = 1.8
PERIOD = 7.8125e-9
POINTS_PER_CYCLE = 16


def thermometer(code):
    return [VDD if bit < code else 0.0 for bit in range(7)]


def write_record(path, codes, vin_pos=0.2, vin_neg=-0.2, vref=0.4, stuck=None, step=128):
    # Codes change after the falling edge and hold through the next rising edge, as the retiming latch does.
    lines = [" ".join(COLUMNS)]
    for cycle, code in enumerate(codes):
        vin = vin_pos if cycle < step else vin_neg
        for point in range(POINTS_PER_CYCLE):
            time = (cycle + point / POINTS_PER_CYCLE) * PERIOD
            clock = VDD if POINTS_PER_CYCLE // 2 <= point < POINTS_PER_CYCLE - 1 else 0.0
            bits = thermometer(code)
            if stuck and stuck[0] == cycle:
                bits[stuck[1]] = 0.5 * VDD
            values = [time, clock, 0.9 + vin / 2, 0.9 - vin / 2, vref, *bits]
            lines.append(" ".join(f"{value:.9e}" for value in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def alternating(first, second, cycles=128):
    return [first if cycle % 2 else second for cycle in range(cycles)]


def test_known_mean_codes(tmp_path):
    # 5 and 6 alternating give a mean code of 5.5, or an output of 4/7 of full scale against an input of 1/2.
    codes = alternating(5, 6) + alternating(1, 2)
    figures = measure(read_record(write_record(tmp_path / "record.txt", codes)), VDD, 32, 32)
    assert figures["mean_code_pos"] == pytest.approx(5.5)
    assert figures["mean_code_neg"] == pytest.approx(1.5)
    assert figures["signed_error_pos_pct"] == pytest.approx(50 * (4 / 7 - 0.5), rel=1e-6)
    assert figures["signed_error_neg_pct"] == pytest.approx(50 * (-4 / 7 + 0.5), rel=1e-6)
    assert figures["error_neg_pct"] == pytest.approx(figures["error_pos_pct"])


def test_exact_conversion_has_no_error(tmp_path):
    # A mean code of 5.25 is exactly +1/2 of full scale, and 1.75 exactly -1/2.
    positive = [6 if cycle % 4 == 0 else 5 for cycle in range(128)]
    negative = [1 if cycle % 4 == 0 else 2 for cycle in range(128)]
    figures = measure(read_record(write_record(tmp_path / "record.txt", positive + negative)), VDD, 32, 32)
    assert figures["error_pos_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["error_neg_pct"] == pytest.approx(0, abs=1e-9)


def test_error_scales_with_reference(tmp_path):
    # Halving the reference doubles the input in full-scale units, so the same codes read 50 * (1/7 - 1) percent low.
    codes = [4] * 128 + [3] * 128
    figures = measure(read_record(write_record(tmp_path / "record.txt", codes, vref=0.2)), VDD, 32, 32)
    assert figures["signed_error_pos_pct"] == pytest.approx(50 * (1 / 7 - 1.0))
    assert figures["signed_error_neg_pct"] == pytest.approx(50 * (-1 / 7 + 1.0))


def test_settling_cycles_are_left_out(tmp_path):
    codes = [0] * 32 + [5] * 96 + [7] * 32 + [2] * 96
    figures = measure(read_record(write_record(tmp_path / "record.txt", codes)), VDD, 32, 32)
    assert figures["mean_code_pos"] == 5
    assert figures["mean_code_neg"] == 2


def test_lead_in_and_settling_apart(tmp_path):
    # 48 lead-in cycles at +0.5, then 32 settling cycles at -0.5; eight cycles fewer of each take in the
    # codes before them
    codes = [0] * 48 + [5] * 96 + [7] * 32 + [2] * 96
    record = read_record(write_record(tmp_path / "record.txt", codes, step=144))
    figures = measure(record, VDD, 48, 32)
    assert figures["mean_code_pos"] == 5
    assert figures["mean_code_neg"] == 2
    early = measure(record, VDD, 40, 24)
    assert early["mean_code_pos"] == pytest.approx(5 * 88 / 96)
    assert early["mean_code_neg"] == pytest.approx((2 * 88 + 7 * 8) / 96)
    with pytest.raises(RecordError, match="negative input"):
        measure(record, VDD, 32, 48)


def test_truncated_record_fails(tmp_path):
    path = write_record(tmp_path / "record.txt", [5] * 128 + [2] * 100)
    with pytest.raises(RecordError, match="negative input"):
        measure(read_record(path), VDD, 32, 32)


def test_half_level_bit_fails(tmp_path):
    path = write_record(tmp_path / "record.txt", [5] * 128 + [2] * 128, stuck=(60, 3))
    with pytest.raises(RecordError, match="no logic level"):
        measure(read_record(path), VDD, 32, 32)


def test_garbled_line_fails(tmp_path):
    path = write_record(tmp_path / "record.txt", [5] * 256)
    lines = path.read_text().split("\n")
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(RecordError, match="not a number"):
        read_record(path)


def test_short_line_fails(tmp_path):
    path = write_record(tmp_path / "record.txt", [5] * 256)
    lines = path.read_text().split("\n")
    lines[50] = " ".join(lines[50].split()[:-1])
    path.write_text("\n".join(lines))
    with pytest.raises(RecordError, match="values, expected"):
        read_record(path)


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("time v(clk)\n0 0\n1e-9 1.8\n")
    with pytest.raises(RecordError, match="columns"):
        read_record(path)


def test_cases_from_files():
    from pathlib import Path

    folder = Path(__file__).parent / "cases"
    with pytest.raises(RecordError):
        read_record(folder / "dc_codes_garbled.txt")
