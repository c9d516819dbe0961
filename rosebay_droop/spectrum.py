import math

import numpy as np

# 4-term Blackman-Harris, sidelobes below -92 dB
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)

# bins each side of a tone or of DC that belong to it
LOBE = {"rect": 0, "hann": 2, "blackman_harris": 4}

# A harmonic's local floor comes from at least this many bins, taken at equal distances each side of
# its lobe outside every other lobe.
NEIGHBOURS = 24

# A harmonic is read only where one of the three bins at its centre holds this many times the floor's
# mean bin, which noise alone passes well under once in a thousand harmonics. A threshold on the
# lobe's sum passes noise far more often, since the window's bins are correlated.
HARMONIC_THRESHOLD = 14.0


class SpectrumError(ValueError):
    pass


def window(name, length):
    n = np.arange(length)
    if name == "rect":
        return np.ones(length)
    if name == "hann":
        return 0.5 - 0.5 * np.cos(2 * np.pi * n / length)
    if name == "blackman_harris":
        a0, a1, a2, a3 = BLACKMAN_HARRIS
        phase = 2 * np.pi * n / length
        return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)
    raise SpectrumError(f"unknown window {name!r}")


def power_spectrum(samples, window_name):
    """One-sided power in each bin, in units of full scale squared.

    The bins of a tone of amplitude A sum to A^2/2, and the bins of white noise of variance s^2 sum to s^2.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 16:
        raise SpectrumError(f"a record of {samples.size} samples is too short")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("the record holds a value that is not a number")
    weights = window(window_name, len(samples))
    spectrum = np.fft.rfft((samples - samples.mean()) * weights)
    return 2 * np.abs(spectrum) ** 2 / (len(samples) * np.sum(weights**2)), spectrum


def folded_bin(harmonic_bin, length):
    # harmonics above Nyquist alias back into the first zone
    position = harmonic_bin % length
    return min(position, length - position)


def analyse(samples, band_bins, signal_bin=None, window_name="blackman_harris"):
    """SNDR and tone figures of a record of output samples in units of full scale (-1 to +1).

    band_bins is the last bin inside the signal band. The signal is the largest in-band bin unless signal_bin
    names it. Noise and distortion are every in-band bin outside the DC and signal lobes, plus the floor
    under those lobes, so a white floor reads its true power.
    """
    length = len(samples)
    power, spectrum = power_spectrum(samples, window_name)
    lobe = LOBE[window_name]
    if not 2 * lobe + 2 < band_bins < length // 2:
        raise SpectrumError(f"band of {band_bins} bins does not fit a record of {length} samples")

    if signal_bin is None:
        signal_bin = lobe + 1 + int(np.argmax(power[lobe + 1:band_bins + 1]))
    if not lobe < signal_bin <= band_bins:
        raise SpectrumError(f"signal bin {signal_bin} is outside the band")

    def lobe_bins(centre):
        return [k for k in range(centre - lobe, centre + lobe + 1) if 0 <= k <= length // 2]

    signal_set = set(lobe_bins(signal_bin))
    excluded = signal_set | set(range(0, lobe + 1))
    counted = [k for k in range(1, band_bins + 1) if k not in excluded]
    signal_power = float(sum(power[k] for k in signal_set))

    centres = {order: folded_bin(order * signal_bin, length) for order in (2, 3)}
    harmonic_set = set()
    for centre in centres.values():
        harmonic_set.update(k for k in lobe_bins(centre) if k not in signal_set)
    taken = harmonic_set | excluded
    harmonics = {order: harmonic_above_floor(power, centre, [k for k in lobe_bins(centre) if k not in signal_set],
                                             taken, lobe, signal_power)
                 for order, centre in centres.items()}

    # The floor under the DC and signal lobes is taken as the mean of the bins that hold no harmonic.
    floor_bins = [k for k in counted if k not in harmonic_set]
    if len(floor_bins) < band_bins // 2:
        raise SpectrumError("too few noise bins in the band")
    hidden = band_bins - len(counted)
    noise_power = float(np.sum(power[counted])) + float(np.mean(power[floor_bins])) * hidden
    if signal_power <= 0 or noise_power <= 0:
        raise SpectrumError("no signal or no noise in the band")

    return {
        "sndr_db": 10 * math.log10(signal_power / noise_power),
        "signal_dbfs": 10 * math.log10(2 * signal_power),
        "signal_bin": signal_bin,
        "phase_deg": math.degrees(float(np.angle(spectrum[signal_bin]))),
        "noise_dbfs": 10 * math.log10(2 * noise_power),
        "hd2_dbc": harmonics[2][0],
        "hd2_above_floor": harmonics[2][1],
        "hd3_dbc": harmonics[3][0],
        "hd3_above_floor": harmonics[3][1],
    }


def harmonic_above_floor(power, centre, own, taken, lobe, signal_power):
    """A harmonic's power above its local floor in dBc, and 1, or the floor's share of its lobe and 0.

    own holds the bins of the harmonic's lobe that the signal's lobe leaves to it; taken holds every
    bin of a lobe, which the floor leaves out.
    """
    neighbours = []
    for distance in range(lobe + 1, len(power)):
        neighbours.extend(k for k in (centre - distance, centre + distance) if 0 < k < len(power) and k not in taken)
        if len(neighbours) >= NEIGHBOURS:
            break
    else:
        raise SpectrumError(f"too few bins beside the harmonic at bin {centre} to read its floor")
    floor_bin = floor_at(power, centre, neighbours)
    floor = floor_bin * (len(own) or 2 * lobe + 1)
    peak = max((power[k] for k in own if abs(k - centre) <= 1), default=0.0)
    if peak > HARMONIC_THRESHOLD * floor_bin:
        return 10 * math.log10((float(sum(power[k] for k in own)) - floor) / signal_power), 1.0
    return 10 * math.log10(floor / signal_power), 0.0


def floor_at(power, centre, neighbours):
    """The floor's mean bin at the centre, between the mean of the bins on each side.

    The two sides' means are joined as a power law, which a shaped floor follows, since the other
    lobes can leave more bins on one side than the other.
    """
    sides = [[k for k in neighbours if k < centre], [k for k in neighbours if k > centre]]
    sides = [side for side in sides if side]
    if len(sides) == 1:
        return float(np.mean(power[sides[0]]))
    (low, high) = [(math.log(np.mean(side)), math.log(np.mean(power[side]))) for side in sides]
    share = (math.log(centre) - low[0]) / (high[0] - low[0])
    return math.exp(low[1] + share * (high[1] - low[1]))
