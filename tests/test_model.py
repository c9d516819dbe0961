import math

import numpy as np
import pytest

from rosebay_droop import model, model_bench
from rosebay_droop.model_bench import ModelError
from rosebay_droop.spectrum import analyse

AMPLITUDE = model.FULL_SCALE * 10 ** (-6 / 20)
BAND_BINS = 64

# the ideal loop's SQNR over tone bins and phases in the plan's behavioural run
PLAN_SQNR_DB = (58.7, 61.0)


def record(loop, tone_bin=17, phase=0.0, seed=1, **options):
    frequency = model.coherent_frequency(loop, tone_bin, 2048)
    codes = model.simulate(loop, 2048 + 64, amplitude=AMPLITUDE, tone_frequency=frequency, phase=phase,
                           seed=seed, **options)
    return analyse(codes[64:], BAND_BINS)


def mean_sndr(loop, seeds=(1, 2, 3)):
    return float(np.mean([record(loop, seed=seed)["sndr_db"] for seed in seeds]))


def test_ideal_loop_reaches_the_plan_sqnr():
    loop = model.ideal_loop(alpha=0.5)
    results = [record(loop, tone_bin, phase, jitter=False, noise=False)
               for tone_bin in (11, 13, 17, 19, 23, 29, 31) for phase in (0.0, 1.0, 2.0)]
    mean = np.mean([result["sndr_db"] for result in results])
    assert PLAN_SQNR_DB[0] - 1 <= mean <= PLAN_SQNR_DB[1] + 1
    assert all(result["signal_dbfs"] == pytest.approx(-6.0, abs=0.1) for result in results)


def test_every_delay_row_of_the_table_gives_the_same_loop():
    results = [record(model.ideal_loop(alpha=alpha), jitter=False, noise=False)["sndr_db"]
               for alpha in (0.5, 0.55, 0.6)]
    assert max(results) - min(results) < 3


def test_resonator_at_058_of_the_band_edge_gains_three_db():
    phases = (0.0, 1.0, 2.0)
    plain = model.ideal_loop()
    resonant = model.ideal_loop(zero=0.58)
    wrong = model.with_changes(resonant, resonator=-resonant.resonator)
    sndr = {name: np.mean([record(loop, phase=phase, jitter=False, noise=False)["sndr_db"] for phase in phases])
            for name, loop in (("plain", plain), ("resonant", resonant), ("wrong", wrong))}
    assert sndr["resonant"] - sndr["plain"] == pytest.approx(3.0, abs=1.5)
    assert sndr["plain"] - sndr["wrong"] > 2


def test_resonator_gives_the_plan_dc_gain():
    # mean code vin/vref (1 - Rin V2u / (Rres vref)), over a long record so that the code steps average out
    loop = model.ideal_loop(zero=0.58)
    means = [model.simulate(loop, 2032, dc=level, jitter=False, noise=False)[32:].mean() for level in (0.2, -0.2)]
    second_unit = 0.5
    expected = 1 - loop.rin * second_unit * loop.resonator / model.FULL_SCALE
    assert means[0] - means[1] == pytest.approx(expected, abs=0.002)
    assert 0.97 < model_bench.model_gain(loop, "fast") < 0.995


def test_doubled_jitter_costs_six_db():
    # jitter large enough to swamp the quantization noise, so its own slope shows
    loop = model.ideal_loop()
    single = mean_sndr(model.with_changes(loop, jitter_rms=100e-12))
    double = mean_sndr(model.with_changes(loop, jitter_rms=200e-12))
    assert single - double == pytest.approx(6.0, abs=1.5)


def test_doubled_noise_costs_six_db():
    loop = model.ideal_loop()
    single = mean_sndr(model.with_changes(loop, noise_density=(400e-9) ** 2))
    double = mean_sndr(model.with_changes(loop, noise_density=(800e-9) ** 2))
    assert single - double == pytest.approx(6.0, abs=1.5)


def test_noise_reads_its_expected_level():
    # 400 nV/rtHz over the 4 MHz band is -51 dBFS against the 0.4 V full-scale amplitude
    loop = model.with_changes(model.ideal_loop(), noise_density=(400e-9) ** 2)
    noise = np.mean([record(loop, seed=seed)["noise_dbfs"] for seed in (1, 2, 3)])
    expected = 10 * math.log10(2 * (400e-9) ** 2 * 4e6 / model.FULL_SCALE**2)
    assert noise == pytest.approx(expected, abs=1.5)


def test_one_wide_dac1_unit_is_seen():
    loop = model.ideal_loop()
    units = list(loop.dac1)
    units[3] *= 1.1
    clean = record(loop, jitter=False, noise=False)["sndr_db"]
    wide = record(model.with_changes(loop, dac1=tuple(units)), jitter=False, noise=False)["sndr_db"]
    assert clean - wide > 10


def test_units_in_either_order_give_the_same_spread():
    units = [5.70e-6, 5.71e-6, 5.72e-6]
    assert model_bench.relative_spread(units) == pytest.approx(model_bench.relative_spread(units[::-1]))
    assert model_bench.relative_spread(units) == pytest.approx(100 * 0.01 / 5.71)


def test_thresholds_spread_is_zero_for_an_exact_ladder():
    lsb = 1 / 7
    assert model_bench.threshold_spread([(k - 3) * lsb for k in range(7)]) == pytest.approx(0, abs=1e-12)
    shifted = [(k - 3) * lsb for k in range(7)]
    shifted[2] += 0.1 * lsb
    assert model_bench.threshold_spread(shifted) > 0.03


def test_expm_matches_a_rotation():
    angle = 0.7
    result = model.expm(np.array([[0.0, angle], [-angle, 0.0]]))
    assert result == pytest.approx(np.array([[math.cos(angle), math.sin(angle)],
                                              [-math.sin(angle), math.cos(angle)]]))


def test_expm_of_a_stiff_decay():
    assert model.expm(np.array([[-4e4]]))[0, 0] == pytest.approx(0.0, abs=1e-12)
    assert model.expm(np.array([[-2.0]]))[0, 0] == pytest.approx(math.exp(-2.0))


def ac_table(path, gain=3000.0, gbw=400e6, pole2=600e6, rin=10e3, rc1=7.8e-9, r2=4e3, rz=4.5e3, c2=1.5625e-12):
    names = ["gain1", "gain2", "rin", "omega_rc1", "r2", "feedback2"]
    lines = [" ".join(["frequency"] + [name for name in names for _ in (0, 1)])]
    for frequency in (1e3, 1e4, 1e5, 1e6, 1e7, 1e8, 1e9):
        s = 2j * math.pi * frequency
        amplifier = gain / ((1 + s * gain / (2 * math.pi * gbw)) * (1 + s / (2 * math.pi * pole2)))
        values = [amplifier, amplifier, rin, s * rc1, r2, rz / r2 + 1 / (s * r2 * c2)]
        lines.append(" ".join([f"{frequency:.8e}"] + [f"{part:.10e}" for value in values
                                                      for part in (complex(value).real, complex(value).imag)]))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_amplifier_fit_known_answer(tmp_path):
    table = model_bench.read_ac(ac_table(tmp_path / "ac.txt"))
    amplifier = model_bench.fit_amplifier(table, "gain1")
    assert amplifier.gain == pytest.approx(3000, rel=0.01)
    assert amplifier.gbw_hz == pytest.approx(400e6, rel=0.03)
    assert amplifier.pole2_hz == pytest.approx(600e6, rel=0.05)


def test_amplifier_fit_tells_the_poles_apart(tmp_path):
    table = model_bench.read_ac(ac_table(tmp_path / "ac.txt", gbw=200e6, pole2=1200e6))
    amplifier = model_bench.fit_amplifier(table, "gain1")
    assert amplifier.gbw_hz == pytest.approx(200e6, rel=0.03)
    assert amplifier.pole2_hz == pytest.approx(1200e6, rel=0.05)


def test_network_known_answer(tmp_path):
    table = model_bench.read_ac(ac_table(tmp_path / "ac.txt", rz=6.0e3, c2=1.6e-12))
    network = model_bench.network(table)
    assert network["rin"] == pytest.approx(10e3)
    assert network["c1"] == pytest.approx(0.78e-12)
    assert network["r2"] == pytest.approx(4e3)
    assert network["rz"] == pytest.approx(6.0e3)
    assert network["c2"] == pytest.approx(1.6e-12)


def resonator_table(path, conductance=1 / 965e3, lag=17e-9, frequency=2.32e6):
    admittance = -conductance / (1 + 2j * math.pi * frequency * lag)
    path.write_text("frequency resonator resonator\n"
                    f"{frequency:.8e} {admittance.real:.10e} {admittance.imag:.10e}\n")
    return path


def test_resonator_fit_known_answer(tmp_path):
    table = model_bench.read_ac(resonator_table(tmp_path / "resonator.txt"))
    fit = model_bench.resonator(table, 2.32e6)
    assert fit["resonator"] == pytest.approx(1 / 965e3)
    assert fit["resonator_lag"] == pytest.approx(17e-9)


def test_resonator_of_the_wrong_sign_fails(tmp_path):
    table = model_bench.read_ac(resonator_table(tmp_path / "resonator.txt", conductance=-1 / 965e3))
    with pytest.raises(ModelError):
        model_bench.resonator(table, 2.32e6)


def test_dead_amplifier_fails(tmp_path):
    table = model_bench.read_ac(ac_table(tmp_path / "ac.txt", gain=3.0))
    with pytest.raises(ModelError):
        model_bench.fit_amplifier(table, "gain1")


def test_garbled_ac_table_fails(tmp_path):
    path = ac_table(tmp_path / "ac.txt")
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e+", "x+", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises((ModelError, ValueError)):
        model_bench.read_ac(path)


def test_truncated_ac_table_fails(tmp_path):
    path = ac_table(tmp_path / "ac.txt")
    path.write_text("\n".join(path.read_text().splitlines()[:4]) + "\n")
    with pytest.raises(ModelError):
        model_bench.fit_amplifier(model_bench.read_ac(path), "gain1")


def test_missing_block_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model_bench.main() == 1
