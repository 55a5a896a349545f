#!/usr/bin/env python3

import argparse
import math
import sys
import warnings

import numpy as np

from conversion import CLOCK_HZ

# Periodic 4-term Blackman-Harris window. Its sidelobes limit the reading of a lone -1 dBFS tone
# between two bins to about 86 dB in a band of 262 bins (2^18 samples at 1 MHz), and readings near
# that limit are low by up to a few dB.
WINDOW_TERMS = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE_BINS = 4
MIN_BAND_BINS = 20        # bins from DC to band_hz
MIN_PERIODS = 5           # keeps the signal lobe clear of DC
PEAK_TOLERANCE_BINS = 1   # largest tone against signal_hz
TONE_MARGIN_DB = 10       # tone over the noise in its own bins
FULL_SCALE_POWER = 0.5    # sine of amplitude 1 on the +/-1 scale


class SpectrumError(Exception):
    pass


# SPECTRUM

def bipolar(samples):
    """Samples as a float array, with a bitstream of 0 and 1 mapped to -1 and +1."""
    values = np.asarray(samples, float)
    if values.ndim != 1:
        raise SpectrumError(f"the samples must be one row, not an array of shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise SpectrumError("the samples hold a value that is not finite")
    if values.size and np.all((values == 0) | (values == 1)):
        return 2 * values - 1
    return values


def window(count):
    phase = 2 * np.pi * np.arange(count) / count
    return sum((-1) ** order * term * np.cos(order * phase) for order, term in enumerate(WINDOW_TERMS))


def power_spectrum(values):
    """One-sided power of each bin, scaled so that the bins of a tone sum to its power.

    The window-weighted mean is removed because the plain mean leaves a trace of any offset in the
    bins next to DC.
    """
    weights = window(values.size)
    centred = values - np.sum(weights * values) / np.sum(weights)
    power = 2 * np.abs(np.fft.rfft(weights * centred)) ** 2 / (values.size * np.sum(weights ** 2))
    power[0] /= 2
    if values.size % 2 == 0:
        power[-1] /= 2
    return power


def analyse(samples, sample_rate_hz, signal_hz, band_hz):
    """(SNDR in dB, signal level in dBFS) of a tone at signal_hz in the band from DC to band_hz.

    The signal is the main lobe of the window around signal_hz. Noise and distortion are every other
    bin from the lowest non-DC bin up to band_hz.
    """
    values = bipolar(samples)
    if not (math.isfinite(sample_rate_hz) and sample_rate_hz > 0):
        raise SpectrumError(f"the sample rate must be positive, not {sample_rate_hz}")
    if not (math.isfinite(band_hz) and 0 < band_hz <= sample_rate_hz / 2):
        raise SpectrumError(f"the band of {band_hz} Hz must lie between DC and half the sample rate")
    if not (0 < signal_hz < band_hz):
        raise SpectrumError(f"the signal at {signal_hz} Hz is not inside the band (0, {band_hz}) Hz")
    count = values.size
    if count < 2:
        raise SpectrumError(f"the record holds {count} samples")
    resolution = sample_rate_hz / count
    if band_hz / resolution < MIN_BAND_BINS:
        raise SpectrumError(f"{count} samples resolve {band_hz / resolution:.3g} bins below {band_hz} Hz, "
                            f"fewer than {MIN_BAND_BINS}")
    if signal_hz / resolution < MIN_PERIODS:
        raise SpectrumError(f"{count} samples hold {signal_hz / resolution:.3g} periods of the signal, "
                            f"fewer than {MIN_PERIODS}")

    power = power_spectrum(values)
    band = np.arange(1, min(int(math.floor(band_hz / resolution + 1e-9)), power.size - 1) + 1)

    peak = band[np.argmax(power[band])]
    lobe = np.abs(band - peak) <= LOBE_BINS
    tone, rest = np.sum(power[band[lobe]]), np.mean(power[band[~lobe]])
    if not tone > 10 ** (TONE_MARGIN_DB / 10) * rest * np.count_nonzero(lobe):
        raise SpectrumError(f"the band up to {band_hz} Hz holds no tone. Check the sample rate and the signal frequency.")
    signal_bin = signal_hz / resolution
    if abs(peak - signal_bin) > PEAK_TOLERANCE_BINS:
        raise SpectrumError(f"the largest tone in the band is at {peak * resolution:.4g} Hz, not at the signal "
                            f"frequency of {signal_hz} Hz. Check the sample rate and the signal frequency.")

    bins = np.arange(power.size)
    signal = np.abs(bins - signal_bin) <= LOBE_BINS
    signal_power = np.sum(power[signal])
    noise_power = np.sum(power[band[~signal[band]]])
    if not noise_power > 0:
        raise SpectrumError("the band holds no noise, so the SNDR has no bound")
    return 10 * math.log10(signal_power / noise_power), 10 * math.log10(signal_power / FULL_SCALE_POWER)


def sndr_db(samples, sample_rate_hz, signal_hz, band_hz):
    """Signal to noise-and-distortion ratio, in dB, of a tone at signal_hz in the band up to band_hz."""
    return analyse(samples, sample_rate_hz, signal_hz, band_hz)[0]


# READING

def read_column(path, name, skip=0):
    """The named column of a text record with a header line of names, without its first skip rows."""
    if skip < 0:
        raise SpectrumError(f"cannot skip {skip} rows")
    try:
        with open(path) as stream:
            names = stream.readline().lower().split()
            if not names:
                raise SpectrumError(f"{path} is empty")
            if name.lower() not in names:
                raise SpectrumError(f"{path} has no column {name}, only {', '.join(names)}")
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")
                table = np.loadtxt(stream, ndmin=2)
    except OSError as error:
        raise SpectrumError(f"cannot read {path}: {error.strerror}") from None
    except ValueError:
        raise SpectrumError(f"{path} has a row that is not all numbers or is not as long as its header") from None
    if table.size == 0:
        raise SpectrumError(f"{path} holds no rows under its header")
    if table.shape[1] != len(names):
        raise SpectrumError(f"{path} has rows of {table.shape[1]} numbers under a header of {len(names)} names")
    if table.shape[0] <= skip:
        raise SpectrumError(f"{path} holds {table.shape[0]} rows, none left after skipping {skip}")
    values = table[skip:, names.index(name.lower())]
    if not np.all(np.isfinite(values)):
        raise SpectrumError(f"{path} holds a value in column {name} that is not finite")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR of a tone in a band, from a windowed FFT of one column of a text record")
    parser.add_argument("record", help="text record with a header line of names, one row per sample")
    parser.add_argument("--signal", type=float, required=True, help="frequency of the tone, Hz")
    parser.add_argument("--band", type=float, required=True, help="upper edge of the band, Hz")
    parser.add_argument("--rate", type=float, default=CLOCK_HZ, help="sample rate, Hz (default: the bit clock)")
    parser.add_argument("--column", default="bit", help="name of the column to analyse")
    parser.add_argument("--skip", type=int, default=0, help="rows of start-up to leave out")
    arguments = parser.parse_args(argv)
    try:
        values = read_column(arguments.record, arguments.column, arguments.skip)
        ratio, level = analyse(values, arguments.rate, arguments.signal, arguments.band)
    except SpectrumError as error:
        print(f"spectrum.py: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {ratio:.6g}")
    print(f"signal_dbfs = {level:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
