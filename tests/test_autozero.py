import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import autozero  # noqa: E402
from measure import MeasureError  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "autozero.py"

PERIOD = 64e-6
CINT = 2.0e-12
GAIN = -35.0
FRAME_START = 3e-6
PEDESTAL_START = 32e-6  # after the change to phase N
PEDESTAL_WIDTH = 8e-6


def write(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.15e}" for value in row) for row in rows) + "\n")


def run(*words):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, words)], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done.returncode, {name: float(value) for name, value in figures.items()}, done.stderr


# OFFSET

def offset_record(offset, servo=0.0, ramp=0.0, pedestal=0.0, drift=0.0, periods=10, start=0.0, uneven=False):
    """(time, vi, iin) of a channel whose integrator current is G (iin - offset) plus a pedestal
    current for 8 us after each change to phase N.

    iin sits servo above the offset at the frame start and moves by ramp per second, the offset
    itself by drift per second.
    """
    end = FRAME_START + periods * PERIOD + 5e-6
    if uneven:
        steps = np.random.default_rng(7).uniform(10e-9, 400e-9, int(end / 100e-9))
        time = np.concatenate([[start], start + np.cumsum(steps)])
    else:
        time = np.arange(start, end, 70e-9)
    # Samples at the pedestal's edges keep vi piecewise linear between samples.
    frames = FRAME_START + PERIOD * np.arange(-1, periods + 1)
    edges = np.concatenate([frames + PEDESTAL_START, frames + PEDESTAL_START + PEDESTAL_WIDTH])
    edges = edges[(edges > start) & (edges < end)]
    apart = np.min(np.abs(time[:, None] - edges[None, :]), axis=1) > 1e-12
    time = np.unique(np.concatenate([time[apart & (time < end)], edges, [end]]))

    elapsed = time - FRAME_START
    frame = np.floor(elapsed / PERIOD)
    pulses = frame * PEDESTAL_WIDTH + np.clip(elapsed - frame * PERIOD - PEDESTAL_START, 0, PEDESTAL_WIDTH)
    charge = GAIN * (servo * elapsed + (ramp - drift) * elapsed ** 2 / 2) + pedestal * pulses
    return time, 0.45 + charge / CINT, offset + servo + ramp * elapsed


def pedestal_shift(pedestal):
    """Input current that cancels the pedestal's mean over a period."""
    return -pedestal * PEDESTAL_WIDTH / PERIOD / GAIN


def estimate(time, vi, iin, periods=4, cint=CINT, gain=GAIN):
    estimates, corrections = autozero.offset_estimates(time, vi, iin, FRAME_START, PERIOD, periods, cint, gain)
    return float(np.mean(estimates)), float(np.mean(corrections)), float(np.ptp(estimates))


@pytest.mark.parametrize("uneven", [False, True])
def test_offset_known_answer_with_a_pedestal(uneven):
    # The pedestal is worth 20 pA at the input, which a reading at the end of phase N misses.
    pedestal = 20e-12 * abs(GAIN) * PERIOD / PEDESTAL_WIDTH
    time, vi, iin = offset_record(37e-12, pedestal=pedestal, uneven=uneven)
    found, correction, spread = estimate(time, vi, iin)
    assert found == pytest.approx(37e-12 + pedestal_shift(pedestal), abs=0.01e-12)
    assert abs(pedestal_shift(pedestal)) == pytest.approx(20e-12)
    assert spread < 0.01e-12

    late = np.searchsorted(time, FRAME_START + 9 * PERIOD - 1e-6)
    slope = (vi[late + 1] - vi[late]) / (time[late + 1] - time[late])
    instant = iin[late] - CINT * slope / GAIN
    assert instant == pytest.approx(37e-12, abs=0.01e-12)
    assert abs(instant - found) > 19e-12


def test_offset_reading_of_a_drifting_vi():
    time, vi, iin = offset_record(-12e-12, servo=50e-12, pedestal=3e-9, uneven=True)
    found, correction, _ = estimate(time, vi, iin)
    assert found == pytest.approx(-12e-12 + pedestal_shift(3e-9), abs=0.01e-12)
    assert correction == pytest.approx(50e-12 - pedestal_shift(3e-9), abs=0.01e-12)


def test_offset_reading_of_a_moving_servo():
    # The servo falls by 30 pA over the record, so the last four periods are centred on 8 periods.
    ramp = -30e-12 / (10 * PERIOD)
    time, vi, iin = offset_record(25e-12, servo=40e-12, ramp=ramp, pedestal=2e-9)
    found, correction, spread = estimate(time, vi, iin)
    assert found == pytest.approx(25e-12 + pedestal_shift(2e-9), abs=0.01e-12)
    assert correction == pytest.approx(40e-12 + ramp * 8 * PERIOD - pedestal_shift(2e-9), abs=0.01e-12)
    assert spread < 0.01e-12


def test_offset_needs_the_right_cint_and_gain():
    time, vi, iin = offset_record(10e-12, servo=50e-12)
    assert estimate(time, vi, iin)[0] == pytest.approx(10e-12, abs=0.01e-12)
    assert estimate(time, vi, iin, cint=2 * CINT)[0] == pytest.approx(-40e-12, abs=0.01e-12)
    assert estimate(time, vi, iin, gain=-GAIN)[0] == pytest.approx(110e-12, abs=0.01e-12)
    assert estimate(time, vi, iin, gain=2 * GAIN)[0] == pytest.approx(35e-12, abs=0.01e-12)


@pytest.mark.parametrize("drift", [2e-12 / PERIOD, -2e-12 / PERIOD])
def test_offset_spread_is_largest_minus_smallest(drift, tmp_path):
    # An offset that moves 2 pA a period spreads the last four estimates by 6 pA, either way.
    time, vi, iin = offset_record(5e-12, servo=20e-12, drift=drift, pedestal=1e-9)
    path = tmp_path / "drift.dat"
    write(path, ["time", "v(vi)", "v(servo)"], np.column_stack([time, vi, iin]))
    figures = autozero.input_offset(path, FRAME_START, PERIOD, 4, CINT, GAIN, 10)
    assert figures["spread_pa"] == pytest.approx(6.0, abs=0.01)
    assert figures["input_pa"] == pytest.approx((5e-12 + drift * 8 * PERIOD + pedestal_shift(1e-9)) * 1e12, abs=0.01)
    with pytest.raises(MeasureError, match="not settled"):
        autozero.input_offset(path, FRAME_START, PERIOD, 4, CINT, GAIN, 1)


def test_offset_command_line(tmp_path):
    time, vi, iin = offset_record(37e-12, servo=15e-12, pedestal=2e-9, uneven=True)
    path = tmp_path / "offset_az.dat"
    write(path, ["time", "v(vi)", "v(servo)"], np.column_stack([time, vi, iin]))
    code, figures, _ = run("offset", path, "--period", PERIOD, "--frame-start", FRAME_START, "--periods", 4,
                           "--cint", CINT, "--gain", GAIN, "--tolerance-pa", 1)
    assert code == 0
    assert set(figures) == {"input_pa", "correction_pa", "spread_pa"}
    assert figures["input_pa"] == pytest.approx((37e-12 + pedestal_shift(2e-9)) * 1e12, abs=0.01)
    assert figures["correction_pa"] == pytest.approx((15e-12 - pedestal_shift(2e-9)) * 1e12, abs=0.01)


def test_unsettled_offset_fails_on_the_command_line(tmp_path):
    time, vi, iin = offset_record(5e-12, drift=1e-12 / PERIOD)
    path = tmp_path / "offset_az.dat"
    write(path, ["time", "v(vi)", "v(servo)"], np.column_stack([time, vi, iin]))
    code, figures, error = run("offset", path, "--period", PERIOD, "--frame-start", FRAME_START, "--periods", 4,
                               "--cint", CINT, "--gain", GAIN, "--tolerance-pa", 1)
    assert code == 1 and not figures and "not settled" in error


def test_offset_record_too_short_fails():
    time, vi, iin = offset_record(5e-12, periods=3)
    with pytest.raises(MeasureError, match="3 whole periods"):
        estimate(time, vi, iin, periods=4)


def test_offset_record_that_starts_late_fails():
    # Four whole periods after the frame start, but the record begins 20 us into the first.
    time, vi, iin = offset_record(5e-12, periods=4, start=20e-6)
    with pytest.raises(MeasureError, match="starts at"):
        estimate(time, vi, iin, periods=4)
    assert estimate(time, vi, iin, periods=3)[0] == pytest.approx(5e-12, abs=0.01e-12)


def test_offset_uses_the_last_whole_periods():
    # The offset steps by 40 pA in the last, unfinished period, which must not count.
    time, vi, iin = offset_record(5e-12)
    late = time > FRAME_START + 10 * PERIOD
    iin = np.where(late, iin + 40e-12, iin)
    assert estimate(time, vi, iin)[0] == pytest.approx(5e-12, abs=0.01e-12)


@pytest.mark.parametrize("text", [
    "time v(vi)\n0 0.45\n1e-3 0.45\n",
    "time v(vi) v(servo)\n0 0.45 1e-12\n1e-4 0.45 x\n2e-4 0.45 1e-12\n",
    "time v(vi) v(vi) v(servo)\n0 0.45 0 1e-12\n1e-3 0.45 0 1e-12\n",
    "time v(vi) v(servo) v(vp)\n0 0.45 1e-12 0.5\n1e-3 0.45 1e-12 0.5\n",
])
def test_garbled_offset_record_fails(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    code, figures, _ = run("offset", path, "--period", PERIOD, "--frame-start", 0, "--periods", 4,
                           "--cint", CINT, "--gain", GAIN, "--tolerance-pa", 1)
    assert code == 1 and not figures


# NOISE

F_AZ = 15625.0
REFERRAL = 2.5e-7


def low_pass(frequency, corner):
    return 1 / np.sqrt(1 + (frequency / corner) ** 2)


def noise_files(folder, a1=3e-15, an=None, loop_z=20e3, loop_n=8e3, referral=REFERRAL):
    """Paths of the five inputs: white densities, first-order loops with the given corners."""
    wide = np.logspace(0, 7, 701)
    an = np.full_like(wide, 40e-9) if an is None else an(wide)
    files = {
        "a1": (["frequency", "inoise_spectrum"], np.logspace(0, 6, 121), lambda f: np.full_like(f, a1)),
        "an": (["frequency", "inoise_spectrum"], wide, lambda f: an),
        "loop_z": (["frequency", "mag(v(cz))"], np.logspace(0, 8, 161), lambda f: 3.0 * low_pass(f, loop_z)),
        "loop_n": (["frequency", "mag(v(cn))"], np.logspace(0, 8, 161), lambda f: 0.2 * low_pass(f, loop_n)),
        "referral": (["frequency", "referral"], np.logspace(0, 6, 61), lambda f: np.full_like(f, referral)),
    }
    paths = {}
    for name, (names, frequency, values) in files.items():
        paths[name] = folder / f"{name}.dat"
        write(paths[name], names, np.column_stack([frequency, values(frequency)]))
    return paths


def estimate_noise(paths, delay=PERIOD, low=10, high=1000):
    return autozero.noise_estimate(paths["a1"], paths["an"], paths["loop_z"], paths["loop_n"], paths["referral"],
                                   F_AZ, low, high, 1e5, delay)


def test_noise_bandwidth_of_a_first_order_loop(tmp_path):
    frequency = np.logspace(0, 7, 141)
    path = tmp_path / "loop.dat"
    write(path, ["frequency", "loop"], np.column_stack([frequency, low_pass(frequency, 10e3)]))
    bandwidth, corner = autozero.noise_bandwidth(path)
    assert bandwidth == pytest.approx(math.pi / 2 * 10e3, rel=0.01)
    assert corner == pytest.approx(10e3, rel=0.01)


def test_noise_bandwidth_of_a_loop_read_from_a_decade_below(tmp_path):
    frequency = np.logspace(3, 7, 81)
    path = tmp_path / "loop.dat"
    write(path, ["frequency", "loop"], np.column_stack([frequency, 5 * low_pass(frequency, 10e3)]))
    assert autozero.noise_bandwidth(path)[0] == pytest.approx(math.pi / 2 * 10e3, rel=0.01)


@pytest.mark.parametrize("first, last", [(3.3, 7), (0, 4.5), (0, 3.5)])
def test_loop_file_that_misses_its_corner_fails(tmp_path, first, last):
    # Starts less than a decade below 10 kHz, ends less than a decade above, or never falls 3 dB.
    frequency = np.logspace(first, last, 41)
    path = tmp_path / "loop.dat"
    write(path, ["frequency", "loop"], np.column_stack([frequency, low_pass(frequency, 10e3)]))
    with pytest.raises(MeasureError):
        autozero.noise_bandwidth(path)


def test_fold_factor_of_two_phases(tmp_path):
    figures = estimate_noise(noise_files(tmp_path))
    assert figures["fold_factor"] == pytest.approx(2 * math.pi / 2 * (20e3 + 8e3) / F_AZ, rel=0.01)
    assert figures["bandwidth_z_hz"] == pytest.approx(math.pi / 2 * 20e3, rel=0.01)
    assert figures["bandwidth_n_hz"] == pytest.approx(math.pi / 2 * 8e3, rel=0.01)


@pytest.mark.parametrize("referral", [REFERRAL, 2 * REFERRAL])
def test_white_densities_give_the_known_rms(tmp_path, referral):
    figures = estimate_noise(noise_files(tmp_path, referral=referral))
    a1 = 3e-15 * math.sqrt(990) * 1e12
    an = 40e-9 * math.sqrt(figures["fold_factor"] * 990) * referral * 1e12
    assert figures["a1_pa_rms"] == pytest.approx(a1, rel=1e-6)
    assert figures["an_pa_rms"] == pytest.approx(an, rel=1e-6)
    assert figures["input_pa_rms"] == pytest.approx(math.hypot(a1, an), rel=1e-6)


def test_flicker_weight():
    delay = 64e-6
    assert autozero.flicker_weight(1 / (2 * delay), delay) == pytest.approx(4)
    assert autozero.flicker_weight(1 / delay, delay) == pytest.approx(0, abs=1e-12)
    assert autozero.flicker_weight(10, delay) == pytest.approx((2 * math.pi * 10 * delay) ** 2, rel=1e-3)
    assert autozero.flicker_weight(10, delay) < 1e-4


def test_flicker_is_weighted_by_the_delay(tmp_path):
    # With T = 500 us the weight reaches 4 at 1 kHz, and An's flicker outweighs its folded white noise.
    white, corner, delay = (40e-9) ** 2, 1e4, 500e-6
    paths = noise_files(tmp_path, an=lambda f: np.sqrt(white * (1 + corner / f)))
    figures = estimate_noise(paths, delay=delay)

    frequency = np.linspace(10, 1000, 200001)
    flicker = white * corner * (1 / frequency - 1 / 1e5)
    folded = white * (1 + corner / 1e5) * figures["fold_factor"]
    weighted = flicker * (2 * np.sin(np.pi * frequency * delay)) ** 2
    expected = np.trapezoid(folded + weighted, frequency) * REFERRAL ** 2
    assert figures["an_pa_rms"] == pytest.approx(math.sqrt(expected) * 1e12, rel=1e-3)
    assert np.trapezoid(weighted, frequency) > 2 * np.trapezoid(np.full_like(frequency, folded), frequency)


def test_density_below_the_white_level_adds_no_flicker(tmp_path):
    # An's density rises to its value at 100 kHz, so the band holds no flicker at all.
    plain = estimate_noise(noise_files(tmp_path))
    rising = estimate_noise(noise_files(tmp_path, an=lambda f: 40e-9 * np.minimum(f / 1e5, 1) ** 0.1), delay=500e-6)
    assert rising["an_pa_rms"] == pytest.approx(plain["an_pa_rms"], rel=1e-9)


def test_loop_files_in_either_order_and_each_used(tmp_path):
    paths = noise_files(tmp_path)
    forward = estimate_noise(paths)
    swapped = estimate_noise({**paths, "loop_z": paths["loop_n"], "loop_n": paths["loop_z"]})
    assert swapped["input_pa_rms"] == pytest.approx(forward["input_pa_rms"], rel=1e-12)
    assert swapped["bandwidth_z_hz"] == pytest.approx(forward["bandwidth_n_hz"], rel=1e-12)

    (tmp_path / "z").mkdir()
    (tmp_path / "n").mkdir()
    wider_z = estimate_noise(noise_files(tmp_path / "z", loop_z=40e3))
    wider_n = estimate_noise(noise_files(tmp_path / "n", loop_n=28e3))
    assert wider_z["fold_factor"] == pytest.approx(forward["fold_factor"] * (40e3 + 8e3) / 28e3, rel=0.01)
    assert wider_n["fold_factor"] == pytest.approx(forward["fold_factor"] * (20e3 + 28e3) / 28e3, rel=0.01)
    assert wider_z["an_pa_rms"] > forward["an_pa_rms"] and wider_n["an_pa_rms"] > forward["an_pa_rms"]


def noise_command(paths, low=10, high=1000):
    return run("noise", "--a1", paths["a1"], "--an", paths["an"], "--loop-z", paths["loop_z"], "--loop-n", paths["loop_n"],
               "--referral", paths["referral"], "--f-az", 15625, "--low", low, "--high", high, "--white-at", 1e5,
               "--delay", PERIOD)


def test_noise_command_line(tmp_path):
    code, figures, _ = noise_command(noise_files(tmp_path))
    assert code == 0
    assert set(figures) == {"input_pa_rms", "a1_pa_rms", "an_pa_rms", "fold_factor", "bandwidth_z_hz", "bandwidth_n_hz"}
    assert figures["a1_pa_rms"] == pytest.approx(3e-15 * math.sqrt(990) * 1e12, rel=1e-5)


@pytest.mark.parametrize("name, frequency", [
    ("a1", np.logspace(1.3, 6, 50)),
    ("an", np.logspace(0, 4.7, 50)),
    ("referral", np.logspace(0, 2.7, 50)),
])
def test_noise_band_not_covered_fails(tmp_path, name, frequency):
    # The channel from 20 Hz, An only to 50 kHz (short of the white point), the referral only to 500 Hz.
    paths = noise_files(tmp_path)
    write(paths[name], ["frequency", "v"], np.column_stack([frequency, np.full_like(frequency, 1e-9)]))
    code, figures, error = noise_command(paths)
    assert code == 1 and not figures and "does not cover" in error


@pytest.mark.parametrize("text", [
    "frequency v\n10 1e-15\n100 x\n1000 1e-15\n",
    "frequency v\n1 1e-15\n1e6 -1e-15\n",
    "frequency v v\n1 1e-15 0\n1e6 1e-15 0\n",
    "frequency v w\n1 1e-15 1\n1e6 1e-15 1\n",
    "frequency v\n1e6 1e-15\n1 1e-15\n",
])
@pytest.mark.parametrize("name", ["a1", "loop_n"])
def test_garbled_noise_file_fails(tmp_path, text, name):
    paths = noise_files(tmp_path)
    paths[name].write_text(text)
    code, figures, _ = noise_command(paths)
    assert code == 1 and not figures


@pytest.mark.parametrize("name", ["a1", "an", "loop_z", "loop_n", "referral"])
def test_missing_noise_file_fails(tmp_path, name):
    paths = noise_files(tmp_path)
    paths[name].unlink()
    code, figures, error = noise_command(paths)
    assert code == 1 and not figures and "cannot read" in error


def test_empty_band_fails(tmp_path):
    code, figures, _ = noise_command(noise_files(tmp_path), low=1000, high=10)
    assert code == 1 and not figures


# CONVERTED ZERO

VDD = 1.2
STEP = 0.15
OHMS = 100e6


def channel_record(path, ones_every, vi_start=0.45, vi_end=0.45, cycles=300, swapped=False):
    """A 1 MHz clock with 1 ns edges, dout high after every ones_every-th falling edge, and vi moving
    linearly from vi_start to vi_end. swapped writes the clock inverted."""
    time = np.arange(0, cycles * 1e-6, 10e-9)
    phase = (time - 0.5e-6) % 1e-6
    clock = np.where(phase < 0.5e-6, VDD, 0.0)
    if swapped:
        clock = VDD - clock
    edge = np.floor((time - 1e-6) / 1e-6)
    bits = np.where((edge >= 0) & (edge % ones_every == 0), VDD, 0.0)
    vi = vi_start + (vi_end - vi_start) * time / time[-1]
    write(path, ["time", "clock", "vi", "bits"], zip(time, clock, vi, bits))


def zero(tmp_path, window_start=20e-6, **record):
    channel_record(tmp_path / "channel.dat", **record)
    return autozero.converted_zero(tmp_path / "channel.dat", OHMS, window_start, VDD, STEP)


def test_converted_zero_of_a_known_density(tmp_path):
    figures = zero(tmp_path, ones_every=2)
    assert figures["density"] == pytest.approx(0.5, abs=1e-9)
    assert figures["converted_zero_pa"] == pytest.approx(0.0, abs=1e-6)
    figures = zero(tmp_path, ones_every=4)
    assert figures["density"] == pytest.approx(0.25, abs=1e-9)
    # A quarter below half calls for a negative input current of 0.25 SPAN / Z.
    assert figures["converted_zero_pa"] == pytest.approx(-0.25 * 1.02 / OHMS * 1e12, rel=1e-6)


def test_converted_zero_is_corrected_by_vi(tmp_path):
    # vi falling by one step over the record means one more one than the input balanced, pro rata.
    plain = zero(tmp_path, ones_every=2)
    falling = zero(tmp_path, ones_every=2, vi_start=0.45 + STEP, vi_end=0.45)
    assert falling["density"] < plain["density"]
    share = 256 / (300 - 1e-2) / 256
    assert (plain["density"] - falling["density"]) * 256 == pytest.approx(256 * share, rel=0.02)


def test_converted_zero_reads_the_falling_edges(tmp_path):
    # With the clock inverted the window opens on the other edge, half a period away.
    right = zero(tmp_path, ones_every=3)
    wrong = zero(tmp_path, ones_every=3, swapped=True)
    assert right["window_start_us"] != pytest.approx(wrong["window_start_us"], abs=0.1)


def test_converted_zero_record_too_short_fails(tmp_path):
    with pytest.raises(MeasureError):
        zero(tmp_path, ones_every=2, window_start=60e-6)


def test_converted_zero_missing_column_fails(tmp_path):
    write(tmp_path / "channel.dat", ["time", "clock", "bits"], [(0, 0, 0), (1e-6, 1.2, 0), (2e-6, 0, 0)])
    with pytest.raises(MeasureError):
        autozero.converted_zero(tmp_path / "channel.dat", OHMS, 0, VDD, STEP)


def test_converted_zero_command_line(tmp_path):
    channel_record(tmp_path / "channel.dat", ones_every=4)
    code, figures, _ = run("zero", tmp_path / "channel.dat", "--ohms", OHMS,
                           "--window-start", 20e-6, "--vdd", VDD, "--step", STEP)
    assert code == 0
    assert figures["density"] == pytest.approx(0.25, abs=1e-6)
    text = (tmp_path / "channel.dat").read_text().splitlines()
    text[5] = text[5].replace(text[5].split()[2], "garbled")
    (tmp_path / "channel.dat").write_text("\n".join(text) + "\n")
    code, _, error = run("zero", tmp_path / "channel.dat", "--ohms", OHMS,
                         "--window-start", 20e-6, "--vdd", VDD, "--step", STEP)
    assert code == 1 and "not all numbers" in error


def test_converted_zero_needs_a_positive_transimpedance(tmp_path):
    channel_record(tmp_path / "channel.dat", ones_every=4)
    with pytest.raises(MeasureError):
        autozero.converted_zero(tmp_path / "channel.dat", -OHMS, 20e-6, VDD, STEP)
