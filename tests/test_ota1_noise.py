import math

import pytest

from rosebay_droop import ota1_noise
from rosebay_droop.ota1_noise import RecordError, measure, read_record


def write_record(path, contributions, output=2e-7, gain=4.0):
    names = ["frequency", "inoise_spectrum", "onoise_spectrum", *contributions]
    values = [1e6, output / gain, output, *contributions.values()]
    lines = [
        "Title: ota1 noise",
        "Plotname: Noise Spectral Density Curves",
        "Flags: real",
        f"No. Variables: {len(names)}",
        "No. Points: 1",
        "Variables:",
        *(f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)),
        "Values:",
        f" 0\t{values[0]:.9e}",
        *(f"\t{value:.9e}" for value in values[1:]),
    ]
    path.write_text("\n".join(lines) + "\n")
    return path


def contributions(scale=1.0):
    # device totals followed by their parts, which must not be counted again
    return {
        "onoise.m.xint1.xamp.m3.msky130_fd_pr__nfet_01v8_lvt": 3e-8 * scale,
        "onoise.m.xint1.xamp.m3.msky130_fd_pr__nfet_01v8_lvt.id": 2.9e-8 * scale,
        "onoise.m.xint1.xamp.m3.msky130_fd_pr__nfet_01v8_lvt.1overf": 0.5e-8 * scale,
        "onoise.m.xint1.xamp.m17.msky130_fd_pr__pfet_01v8_lvt": 4e-8 * scale,
        "onoise_r.xint1.xamp.xr2.rbody": 12e-8 * scale,
        "onoise_r.xint1.xamp.xr2.rbody_thermal": 12e-8 * scale,
        "onoise_r.xint1.xrinp.rbody": 6e-8 * scale,
        "onoise_r.xint1.xrinp.rbody_thermal": 6e-8 * scale,
        "onoise_r.xint1.xrinn.rbody": 8e-8 * scale,
        "onoise.m.xint2.xamp.m3.msky130_fd_pr__nfet_01v8": 5e-7 * scale,
    }


def test_known_answer(tmp_path):
    # 3, 4 and 12 add to 13 in quadrature, and 6 and 8 to 10, all over a noise gain of 4.
    figures = measure(read_record(write_record(tmp_path / "noise.raw", contributions())))
    assert figures["ota1_noise_nv"] == pytest.approx(1e9 * 13e-8 / 4)
    assert figures["rin_noise_nv"] == pytest.approx(1e9 * 10e-8 / 4)


def test_doubled_contributions_double_the_figures(tmp_path):
    single = measure(read_record(write_record(tmp_path / "single.raw", contributions())))
    double = measure(read_record(write_record(tmp_path / "double.raw", contributions(2.0))))
    assert double["ota1_noise_nv"] == pytest.approx(2 * single["ota1_noise_nv"])
    assert double["rin_noise_nv"] == pytest.approx(2 * single["rin_noise_nv"])


def test_doubled_gain_halves_the_figures(tmp_path):
    single = measure(read_record(write_record(tmp_path / "single.raw", contributions())))
    double = measure(read_record(write_record(tmp_path / "double.raw", contributions(), gain=8.0)))
    assert double["ota1_noise_nv"] == pytest.approx(single["ota1_noise_nv"] / 2)
    assert math.isclose(double["rin_noise_nv"], single["rin_noise_nv"] / 2)


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ota1_noise.main() == 1


def test_garbled_value_fails(tmp_path):
    path = write_record(tmp_path / "noise.raw", contributions())
    path.write_text(path.read_text().replace("e-08", "x-08", 1))
    with pytest.raises(RecordError, match="not a number"):
        read_record(path)


def test_truncated_record_fails(tmp_path):
    path = write_record(tmp_path / "noise.raw", contributions())
    path.write_text("\n".join(path.read_text().splitlines()[:-2]) + "\n")
    with pytest.raises(RecordError, match="values for"):
        read_record(path)


def test_integrated_noise_plot_fails(tmp_path):
    path = write_record(tmp_path / "noise.raw", contributions())
    path.write_text(path.read_text().replace("Noise Spectral Density Curves", "Integrated Noise"))
    with pytest.raises(RecordError, match="not a noise spectrum"):
        read_record(path)


def test_record_without_amplifier_fails(tmp_path):
    path = write_record(tmp_path / "noise.raw", {"onoise_r.xint1.xrinp.rbody": 6e-8})
    with pytest.raises(RecordError, match="xint1.xamp"):
        measure(read_record(path))
