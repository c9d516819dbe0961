import math

import numpy as np
import pytest

from rosebay_droop.spectrum import SpectrumError, analyse, power_spectrum

LENGTH = 2048
BAND = 64


def tone(amplitude, cycles, phase=0.0, length=LENGTH):
    n = np.arange(length)
    return amplitude * np.sin(2 * np.pi * cycles * n / length + phase)


def noisy_tone(amplitude, cycles, noise_rms, seed):
    noise = np.random.default_rng(seed).normal(0.0, noise_rms, LENGTH)
    return tone(amplitude, cycles) + noise


@pytest.mark.parametrize("window_name, cycles", [("rect", 17), ("hann", 17), ("blackman_harris", 17),
                                                 ("blackman_harris", 17.37)])
def test_sndr_of_tone_in_white_noise(window_name, cycles):
    # 0.5 of full scale over a white floor whose in-band share is 60 dB below the tone
    amplitude = 0.5
    in_band_noise = amplitude**2 / 2 * 10 ** (-60 / 10)
    noise_rms = math.sqrt(in_band_noise * (LENGTH / 2) / BAND)
    results = [analyse(noisy_tone(amplitude, cycles, noise_rms, seed), BAND, window_name=window_name)
               for seed in range(8)]
    mean_sndr = 10 * math.log10(np.mean([10 ** (r["sndr_db"] / 10) for r in results]))
    assert mean_sndr == pytest.approx(60.0, abs=0.5)
    assert all(r["signal_bin"] == 17 for r in results)


@pytest.mark.parametrize("window_name, cycles", [("rect", 17), ("blackman_harris", 17.37)])
def test_amplitude_doubles(window_name, cycles):
    half = analyse(tone(0.25, cycles) + tone(1e-4, 29), BAND, window_name=window_name)
    full = analyse(tone(0.5, cycles) + tone(1e-4, 29), BAND, window_name=window_name)
    assert half["signal_dbfs"] == pytest.approx(20 * math.log10(0.25), abs=0.05)
    assert full["signal_dbfs"] - half["signal_dbfs"] == pytest.approx(6.02, abs=0.05)


def test_minus_six_dbfs():
    figures = analyse(tone(10 ** (-6 / 20), 17) + tone(1e-4, 29), BAND, window_name="rect")
    assert figures["signal_dbfs"] == pytest.approx(-6.0, abs=0.01)


def test_harmonics():
    record = tone(0.5, 17) + tone(0.5e-3, 34) + tone(0.5e-4, 51) + tone(1e-6, 29)
    figures = analyse(record, BAND, window_name="blackman_harris")
    assert figures["hd2_dbc"] == pytest.approx(-60.0, abs=0.1)
    assert figures["hd3_dbc"] == pytest.approx(-80.0, abs=0.1)
    assert figures["sndr_db"] == pytest.approx(-10 * math.log10(1e-6 + 1e-8), abs=0.2)


def test_inverted_record():
    record = noisy_tone(0.5, 17, 1e-3, seed=3)
    upright = analyse(record, BAND)
    inverted = analyse(-record, BAND)
    assert inverted["sndr_db"] == pytest.approx(upright["sndr_db"], abs=1e-9)
    assert inverted["signal_dbfs"] == pytest.approx(upright["signal_dbfs"], abs=1e-9)
    turn = (inverted["phase_deg"] - upright["phase_deg"]) % 360
    assert turn == pytest.approx(180.0, abs=1e-6)


def test_tone_outside_band_is_not_taken():
    record = tone(0.5, 200) + tone(0.01, 17) + np.random.default_rng(1).normal(0, 1e-4, LENGTH)
    figures = analyse(record, BAND)
    assert figures["signal_bin"] == 17


def test_truncated_record_fails():
    with pytest.raises(SpectrumError):
        analyse(tone(0.5, 3, length=8), BAND)
    with pytest.raises(SpectrumError):
        analyse(tone(0.5, 3, length=100), BAND)


def test_garbled_record_fails():
    record = tone(0.5, 17)
    record[100] = np.nan
    with pytest.raises(SpectrumError):
        analyse(record, BAND)


def test_unknown_window_fails():
    with pytest.raises(SpectrumError):
        analyse(tone(0.5, 17), BAND, window_name="kaiser")


def shaped_noise(seed, sigma=1e-3):
    # white noise through (1 - z^-1)^2, a second-order floor
    white = np.random.default_rng(seed).normal(0.0, sigma, LENGTH + 2)
    return white[2:] - 2 * white[1:-1] + white[:-2]


def test_shaped_floor_without_distortion_reads_no_harmonic():
    for seed in range(8):
        figures = analyse(tone(0.5, 17, phase=0.3) + shaped_noise(seed), BAND)
        assert figures["hd2_above_floor"] == 0 and figures["hd3_above_floor"] == 0, seed


def test_shaped_floor_reports_its_share_of_the_lobe():
    # the floor's mean bin at bin 51, from many records, times the nine bins of the lobe
    mean = np.mean([power_spectrum(shaped_noise(seed), "blackman_harris")[0][45:58] for seed in range(100, 300)])
    expected = 10 * math.log10(9 * mean / 0.125)
    readings = [analyse(tone(0.5, 17, phase=0.3) + shaped_noise(seed), BAND)["hd3_dbc"] for seed in range(8)]
    assert np.mean(readings) == pytest.approx(expected, abs=1.0)


@pytest.mark.parametrize("order, cycles", [(3, 51), (2, 34)])
def test_harmonic_twenty_db_above_the_floor(order, cycles):
    errors = []
    for seed in range(8):
        record = tone(0.5, 17, phase=0.3) + shaped_noise(seed)
        floor = analyse(record, BAND)[f"hd{order}_dbc"]
        added = math.sqrt(2 * 0.125 * 10 ** ((floor + 20) / 10))
        figures = analyse(record + tone(added, cycles, phase=0.9 * seed), BAND)
        assert figures[f"hd{order}_above_floor"] == 1
        other = 5 - order
        assert figures[f"hd{other}_above_floor"] == 0
        errors.append(figures[f"hd{order}_dbc"] - floor - 20)
    assert 10 * math.log10(np.mean(10 ** (np.array(errors) / 10))) == pytest.approx(0, abs=0.5)
    assert max(abs(error) for error in errors) < 1.5
