import math

import numpy as np
import pytest

from rosebay_droop.spectrum import SpectrumError, analyse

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
