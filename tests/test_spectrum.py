import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import spectrum  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "spectrum.py"
AMPLITUDE = 10 ** (-1 / 20)   # -1 dBFS on the +/-1 scale
RATE, COUNT, BAND = 16000.0, 2 ** 16, 1000.0   # 4096 bins in the band hold the noise reading to about 0.1 dB


def tone(frequency, amplitude=AMPLITUDE, rate=RATE, count=COUNT):
    return amplitude * np.sin(2 * np.pi * frequency * np.arange(count) / rate + 0.3)


def noise(snr_db, seed, amplitude=AMPLITUDE, rate=RATE, count=COUNT):
    """White Gaussian noise whose share in the band lies snr_db below a sine of that amplitude."""
    in_band = amplitude ** 2 / 2 / 10 ** (snr_db / 10)
    return math.sqrt(in_band * rate / 2 / BAND) * np.random.default_rng(seed).standard_normal(count)


def modulator(count=2 ** 18, rate=1e6, frequency=200.0):
    """Bits 0/1 of an ideal first-order delta-sigma modulator driven by a -1 dBFS sine."""
    bits, state, out = np.empty(count), 0.0, 1.0
    for index, value in enumerate(tone(frequency, rate=rate, count=count).tolist()):
        state += value - out
        out = 1.0 if state >= 0 else -1.0
        bits[index] = out
    return (bits + 1) / 2


def run(*words):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, words)], capture_output=True, text=True)


# KNOWN ANSWERS

@pytest.mark.parametrize("snr_db", [40, 60])
def test_white_noise_known_answer(snr_db):
    ratio, level = spectrum.analyse(tone(200) + noise(snr_db, seed=1), RATE, 200, BAND)
    assert ratio == pytest.approx(snr_db, abs=0.5)
    assert level == pytest.approx(-1, abs=0.1)


def test_harmonic_in_band_counts():
    samples = tone(200) + tone(600, AMPLITUDE / 100) + noise(60, seed=2)
    expected = -10 * math.log10(10 ** -4 + 10 ** -6)
    assert spectrum.sndr_db(samples, RATE, 200, BAND) == pytest.approx(expected, abs=0.5)


def test_harmonic_out_of_band_does_not_count():
    samples = tone(400) + tone(1200, AMPLITUDE / 10) + noise(60, seed=3)
    assert spectrum.sndr_db(samples, RATE, 400, BAND) == pytest.approx(60, abs=0.5)


def test_modulator_bitstream_reads_in_a_sane_range():
    ratio, level = spectrum.analyse(modulator(), 1e6, 200, 1000)
    assert 42 < ratio < 90
    assert level == pytest.approx(-1, abs=0.1)


# REFUSALS

@pytest.mark.parametrize("frequency", [1200, BAND])
def test_tone_outside_the_band_is_refused(frequency):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(tone(frequency) + noise(60, seed=4), RATE, frequency, BAND)


@pytest.mark.parametrize("rate", [RATE * 2, RATE / 2])
def test_wrong_sample_rate_is_refused(rate):
    with pytest.raises(spectrum.SpectrumError, match="tone"):
        spectrum.sndr_db(tone(200) + noise(60, seed=5), rate, 200, BAND)


@pytest.mark.parametrize("samples, frequency", [
    (noise(60, seed=6), 200),                # no tone
    (np.zeros(COUNT), 200),                  # nothing at all
    (np.r_[tone(200)[:-1], np.nan], 200),    # not finite
    (tone(200)[:360], 200),                  # 22.5 bins in the band, but 4.5 periods
    (tone(800)[:300], 800),                  # 15 periods, but 19 bins in the band
])
def test_no_tone_not_finite_or_short_is_refused(samples, frequency):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(samples, RATE, frequency, BAND)


def test_noise_alone_is_refused_even_at_its_largest_bin():
    samples = noise(60, seed=7)
    power = spectrum.power_spectrum(samples)[:int(BAND * COUNT / RATE) + 1]
    frequency = np.argmax(power[1:]) * RATE / COUNT + RATE / COUNT
    with pytest.raises(spectrum.SpectrumError, match="no tone"):
        spectrum.sndr_db(samples, RATE, frequency, BAND)


# COMMAND LINE

def write_record(path, bits):
    rows = (f"{index * 1e-6:.6e} 0.45 0.52 {bit:d}" for index, bit in enumerate(bits.astype(int)))
    path.write_text("time vi vp bit\n" + "\n".join(rows) + "\n")


def test_command_line_reads_a_record(tmp_path):
    path = tmp_path / "sndr.dat"
    write_record(path, modulator(count=2 ** 16 + 100))
    done = run(path, "--signal", 200, "--band", 1000, "--skip", 100)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert 42 < float(figures["sndr_db"]) < 90
    assert float(figures["signal_dbfs"]) == pytest.approx(-1, abs=0.1)


@pytest.mark.parametrize("case", ["missing", "empty", "garbled", "short", "column"])
def test_command_line_fails_on_a_bad_record(tmp_path, case):
    path = tmp_path / "sndr.dat"
    write_record(path, modulator(count=2 ** 16))
    text = path.read_text()
    if case == "missing":
        path = tmp_path / "absent.dat"
    elif case == "empty":
        path.write_text("")
    elif case == "garbled":
        path.write_text(text.replace("\n2.000000e-06 0.45 0.52", "\n2.000000e-06 0.45 x"))
    elif case == "short":
        path.write_text("\n".join(text.splitlines()[:2001]) + "\n")
    done = run(path, "--signal", 200, "--band", 1000, *(["--column", "dout"] if case == "column" else []))
    assert done.returncode != 0
    assert "sndr_db" not in done.stdout
    assert len(done.stderr.strip().splitlines()) == 1
