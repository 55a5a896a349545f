import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import conversion  # noqa: E402
import measure  # noqa: E402

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "measure.py"


def write(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def run(*words):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, words)], capture_output=True, text=True)


# READING

def test_complex_columns_pair_up(tmp_path):
    path = tmp_path / "ac.dat"
    write(path, ["frequency", "loop", "loop", "v(a)"], [[1, 2, -3, 4], [10, 5, 6, 7]])
    columns = measure.read_wrdata(path)
    assert columns["loop"][1] == 5 + 6j
    assert columns["v(a)"][0] == 4


@pytest.mark.parametrize("text", ["", "time v\n1 2\n", "time v\n0 1\n1 x\n", "time v\n0 1\n1 2 3\n", "time v\n0 1\n1 nan\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)


def test_missing_file_fails_on_the_command_line(tmp_path):
    done = run("settle", tmp_path / "absent.dat")
    assert done.returncode != 0 and "settle_us" not in done.stdout


# START-UP

def startup_record(tau, delay, final=1e-6, ramp=10e-6):
    time = np.linspace(0, 400e-6, 40001)
    supply = np.clip(time / ramp, 0, 1) * 1.2
    current = np.where(time > delay, final * (1 - np.exp(-(time - delay) / tau)), 0.0)
    return time, supply, current


def test_settle_time_known_answer():
    time, supply, current = startup_record(tau=10e-6, delay=20e-6)
    expected = 20e-6 + 10e-6 * math.log(20) - 9e-6
    assert measure.settle_time(time, supply, current) == pytest.approx(expected, rel=0.01)


def test_settle_time_of_a_dead_reference_is_the_whole_run():
    time, supply, _ = startup_record(tau=10e-6, delay=20e-6)
    assert measure.settle_time(time, supply, np.zeros_like(time)) == pytest.approx(400e-6 - 9e-6, rel=1e-3)


def test_settle_time_reads_the_sign_of_a_sunk_current():
    time, supply, current = startup_record(tau=10e-6, delay=20e-6)
    assert measure.settle_time(time, supply, -current) == pytest.approx(measure.settle_time(time, supply, current))


def test_settle_command_line(tmp_path):
    time, supply, current = startup_record(tau=5e-6, delay=30e-6)
    path = tmp_path / "startup.dat"
    write(path, ["time", "v(vdd)", "i(vsense)"], np.column_stack([time, supply, current]))
    done = run("settle", path)
    assert done.returncode == 0
    value = float(done.stdout.split("=")[1])
    assert value == pytest.approx((30e-6 + 5e-6 * math.log(20) - 9e-6) * 1e6, rel=0.01)


# LOOP GAIN

def two_pole(frequency, gain, first, second):
    s = 2j * np.pi * frequency
    return gain / (1 + s / (2 * np.pi * first)) / (1 + s / (2 * np.pi * second))


def test_phase_margin_known_answer():
    frequency = np.logspace(0, 9, 2001)
    loop = two_pole(frequency, 1e4, 100, 1e6)
    degrees, unity = measure.phase_margin(frequency, loop)
    exact_unity = 786151.0  # where |T| = 1, solved by hand for these poles
    assert unity == pytest.approx(exact_unity, rel=0.01)
    assert degrees == pytest.approx(180 - math.degrees(math.atan(exact_unity / 100) + math.atan(exact_unity / 1e6)), abs=0.3)


def test_phase_margin_of_inverted_loop_differs():
    frequency = np.logspace(0, 9, 2001)
    loop = two_pole(frequency, 1e4, 100, 1e6)
    right, _ = measure.phase_margin(frequency, loop)
    wrong, _ = measure.phase_margin(frequency, -loop)
    assert abs(right - wrong) > 90 or wrong < 0


@pytest.mark.parametrize("order", [1, -1])
def test_phase_margin_takes_the_worst_falling_crossing(order):
    frequency = np.logspace(0, 6, 3001)
    magnitude = np.where(frequency < 1e3, 10 ** (2 - np.log10(frequency)), 10 ** (np.log10(frequency) - 3.5))
    magnitude = np.where(frequency > 1e5, 10 ** (6.5 - 1.5 * np.log10(frequency)) * 10 ** (-0.25), magnitude)
    margins = [70, 40][::order]
    phase = np.where(frequency < 1e4, margins[0] - 180, margins[1] - 180)
    loop = magnitude * np.exp(1j * np.radians(phase))
    degrees, _ = measure.phase_margin(frequency, loop)
    assert degrees == pytest.approx(40, abs=0.5)


def test_loop_gain_below_unity_fails():
    frequency = np.logspace(0, 6, 100)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, two_pole(frequency, 0.5, 100, 1e5))


# LINEARITY

def test_nonlinearity_known_answer():
    inputs = np.linspace(-3e-9, 3e-9, 11)
    outputs = 0.5 - 1e8 * inputs + 1e-3 * (1 - (inputs / 3e-9) ** 2)
    # A bow of 1 mV at the centre is 10 pA of input at 100 MOhm, 0.333% of 3 nA.
    assert measure.nonlinearity_pct(inputs, outputs, 3e-9) == pytest.approx(1e-3 / 1e8 / 3e-9 * 100, rel=1e-3)


def test_nonlinearity_ignores_order_and_sign_of_gain():
    inputs = np.linspace(-3e-9, 3e-9, 11)
    outputs = 0.5 + 1e8 * inputs + 2e-3 * (1 - (inputs / 3e-9) ** 2)
    forward = measure.nonlinearity_pct(inputs, outputs, 3e-9)
    assert measure.nonlinearity_pct(inputs[::-1], outputs[::-1], 3e-9) == pytest.approx(forward)
    assert forward == pytest.approx(2 * 1e-3 / 1e8 / 3e-9 * 100, rel=1e-3)


def test_straight_line_has_no_nonlinearity():
    inputs = np.linspace(-1, 1, 11)
    assert measure.nonlinearity_pct(inputs, 3 * inputs + 1, 1) == pytest.approx(0, abs=1e-9)


# DENSITY

def loop_record(density, cycles=260, vdd=1.2, step=0.15, vp=0.52, edge=1e-9):
    """Waveforms of an ideal first-order loop whose input balances the given density of ones.

    The comparator decides at each rising edge, the DAC takes the bit at the next falling edge, and
    vi falls by step over a period for every one above the balance, as in the channel.
    """
    period, first = conversion.period(), conversion.FIRST_RISING_S
    times, clock, vi, bits = [0.0], [0.0], [0.45], [0.0]
    level, at, bit = 0.45, 0.0, 0
    for cycle in range(cycles):
        rising = first + cycle * period
        falling = rising + period / 2
        slope = -step / period * (bit - density)
        level_rising = level + slope * (rising - at)
        decision = 1 if level_rising > 0.45 else 0
        level_falling = level_rising + slope * period / 2
        times += [rising - edge, rising + edge, falling - edge, falling + edge]
        clock += [0.0, vdd, vdd, 0.0]
        vi += [level_rising - slope * edge, level_rising + slope * edge, level_falling - slope * edge, level_falling + slope * edge]
        bits += [vdd * bit, vdd * bit, vdd * bit, vdd * decision]
        # The first edge after reset is the first to pass a decision.
        bit, level, at = decision, level_falling, falling
        vi[-1] = level - step / period * (bit - density) * edge
    time = np.array(times)
    return time, np.array(clock), np.array(vi), np.full_like(time, 0.45), np.full_like(time, vp), np.array(bits)


@pytest.mark.parametrize("density", [0.3, 0.61, 0.87])
def test_window_count_known_answer(density):
    time, clock, vi, vcm, vp, bits = loop_record(density)
    count, raw, start, stop = measure.window_count(time, clock, vi, bits, 0.6, 0.15)
    assert count / conversion.CYCLES == pytest.approx(density, abs=1e-5)
    assert abs(raw - count) < 1.001
    assert stop - start == pytest.approx(conversion.CYCLES * conversion.period())


def test_window_count_corrects_the_residue():
    # Over 256 cycles a density of 0.61 leaves a fraction of a count on Cint, so the raw count is off
    # by it and the corrected one is not.
    time, clock, vi, vcm, vp, bits = loop_record(0.61)
    count, raw, start, stop = measure.window_count(time, clock, vi, bits, 0.6, 0.15)
    assert raw != pytest.approx(count, abs=0.05)


def test_window_count_reads_vi_at_the_falling_edges():
    # vi read at the rising edges, half a period early, leaves half a bit at each end of the window.
    # At 0.3 the bits at the two ends differ, so the early reading is off by half a count.
    time, clock, vi, vcm, vp, bits = loop_record(0.3)
    count, _, _, _ = measure.window_count(time, clock, vi, bits, 0.6, 0.15)
    inverted = 1.2 - clock
    early, _, _, _ = measure.window_count(time, inverted, vi, bits, 0.6, 0.15)
    assert abs(early - count) == pytest.approx(0.5, abs=0.01)


def test_window_count_counts_ones_not_zeros():
    time, clock, vi, vcm, vp, bits = loop_record(0.3)
    count, _, _, _ = measure.window_count(time, clock, vi, 1.2 - bits, 0.6, 0.15)
    assert count / conversion.CYCLES != pytest.approx(0.3, abs=0.05)


def test_window_count_needs_the_right_step():
    time, clock, vi, vcm, vp, bits = loop_record(0.61)
    count, _, _, _ = measure.window_count(time, clock, vi, bits, 0.6, 0.15)
    doubled, _, _, _ = measure.window_count(time, clock, vi, bits, 0.6, 0.30)
    assert abs(doubled - count) > 0.05


def test_window_that_ends_after_the_record_fails():
    time, clock, vi, vcm, vp, bits = loop_record(0.5, cycles=257)
    with pytest.raises(measure.MeasureError):
        measure.window_count(time, clock, vi, bits, 0.6, 0.15)


def test_bits_that_follow_the_falling_edges_are_not_stray():
    time, clock, vi, vcm, vp, bits = loop_record(0.3)
    assert measure.stray_transitions(time, clock, bits, 0.6) == 0


def test_bit_that_changes_at_the_decision_is_stray():
    # A bit that flips 30 ns after a rising edge, as a wrong solution of the flip-flop did.
    time, clock, vi, vcm, vp, bits = loop_record(0.3)
    rising = conversion.FIRST_RISING_S + 100 * conversion.period()
    inside = (time > rising + 30e-9) & (time < rising + conversion.period() / 2 - 2e-9)
    extra = np.array([rising + 29e-9, rising + 31e-9])
    order = np.argsort(np.concatenate([time, extra]))
    level = np.interp(rising, time, bits)
    glitched = np.where(inside, 1.2 - level, bits)
    glitched = np.concatenate([glitched, [level, 1.2 - level]])[order]
    time, clock = np.concatenate([time, extra])[order], np.interp(np.concatenate([time, extra])[order], time, clock)
    assert measure.stray_transitions(time, clock, glitched, 0.6) >= 1
    assert measure.stray_transitions(time, 1.2 - clock, glitched, 0.6) > 100


def test_density_error_in_percent_of_full_scale():
    # With vp at its rest level the loop calls for half ones. A density of 0.505 is then
    # 0.005 too high; with a span of 0.6 V and 0.3 V per full scale that is 1% of full scale.
    error, expected = measure.density_error_pct(0.505, 0.52, 0.52, 0.6, 0.3)
    assert expected == pytest.approx(0.5)
    assert error == pytest.approx(1.0)


def test_density_error_sign_follows_vp():
    # vp below its rest level calls for more ones, so the same density reads as too few.
    error, expected = measure.density_error_pct(0.6, 0.52, 0.52 - 0.102, 1.02, 0.3)
    assert expected == pytest.approx(0.6)
    assert error == pytest.approx(0, abs=1e-9)
    low, _ = measure.density_error_pct(0.6, 0.52, 0.52 + 0.102, 1.02, 0.3)
    assert low == pytest.approx(0.2 * 1.02 / 0.3 * 100)


def test_error_of_unequal_densities_in_either_order():
    # 0.01 of density at 1.02 V span over 0.3 V of full scale is 3.4%, with the sign of the order.
    assert conversion.error_pct(0.51, 0.50, 0.3) == pytest.approx(3.4)
    assert conversion.error_pct(0.50, 0.51, 0.3) == pytest.approx(-3.4)


def transfer_sweep(path, ohms, full_scale=3e-9, rest=0.525):
    inputs = np.array([-0.5, 0.5]) * full_scale
    write(path, ["i(iin)", "vp"], np.column_stack([inputs, rest - ohms * inputs]))


def density_values(done):
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.strip().split("\n"))}


def write_record(path, density, vp):
    time, clock, vi, vcm, vp, bits = loop_record(density, vp=vp)
    write(path, ["time", "clock", "vi", "reference", "vp", "bits"], np.column_stack([time, clock, vi, vcm, vp, bits]))


def density_run(tmp_path, density=0.5, vp=0.525, ohms=100e6, step=0.15):
    write_record(tmp_path / "modulator.dat", density, vp)
    transfer_sweep(tmp_path / "transfer.dat", ohms)
    return run("density", tmp_path / "modulator.dat", "--vdd", 1.2, "--transfer", tmp_path / "transfer.dat",
               "--full-scale", 3e-9, "--step", step)


def test_density_command_line(tmp_path):
    values = density_values(density_run(tmp_path))
    assert values["density"] == pytest.approx(0.5, abs=1e-6)
    assert values["expected_density"] == pytest.approx(0.5)
    assert values["density_error_pct"] == pytest.approx(0, abs=1e-3)
    assert values["transimpedance_mohm"] == pytest.approx(100)


@pytest.mark.parametrize("ohms", [60e6, 140e6])
def test_density_error_uses_the_measured_transimpedance(tmp_path, ohms):
    # A density of 0.75 where vp calls for 0.5 is 0.255 V of vp. At 60 MOhm that is 141.7% of 3 nA,
    # at 140 MOhm 60.7%; the nominal 100 MOhm would read 85% in both cases.
    values = density_values(density_run(tmp_path, density=0.75, ohms=ohms))
    assert values["density_error_pct"] == pytest.approx(0.25 * 1.02 / (ohms * 3e-9) * 100, rel=1e-4)


def test_transimpedance_known_answer_in_either_order():
    inputs = np.array([-1.5e-9, 0.0, 1.5e-9])
    outputs = 0.525 - 96.1e6 * inputs
    assert measure.transimpedance(inputs, outputs) == pytest.approx(96.1e6)
    assert measure.transimpedance(inputs[::-1], outputs[::-1]) == pytest.approx(96.1e6)


def test_transimpedance_of_a_swapped_sign_fails():
    inputs = np.array([-1.5e-9, 1.5e-9])
    with pytest.raises(measure.MeasureError):
        measure.transimpedance(inputs, 0.525 + 96.1e6 * inputs)


@pytest.mark.parametrize("text", [None, "", "i(iin) vp\n1e-9 0.4\n", "i(iin) vp\n-1e-9 0.6\n1e-9 x\n"])
def test_density_command_line_needs_its_transfer_sweep(tmp_path, text):
    path = tmp_path / "modulator.dat"
    write_record(path, 0.5, 0.525)
    sweep = tmp_path / "transfer.dat"
    if text is not None:
        sweep.write_text(text)
    done = run("density", path, "--vdd", 1.2, "--transfer", sweep, "--full-scale", 3e-9, "--step", 0.15)
    assert done.returncode != 0 and "density_error_pct" not in done.stdout


def test_density_command_line_needs_its_columns(tmp_path):
    path = tmp_path / "modulator.dat"
    write(path, ["time", "clk", "vi"], [[0, 0, 0], [1, 1, 1], [2, 0, 1]])
    transfer_sweep(tmp_path / "transfer.dat", 100e6)
    done = run("density", path, "--vdd", 1.2, "--transfer", tmp_path / "transfer.dat", "--full-scale", 3e-9, "--step", 0.15)
    assert done.returncode != 0 and "density_error_pct" not in done.stdout


# NOISE SHARE

def write_raw(path, vectors, points):
    names = list(vectors)
    lines = ["Title: noise", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tnoise" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.12e}")
        lines += [f"\t{vectors[name][point]:.12e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def noise_vectors():
    frequency = np.array([10.0, 100.0, 1000.0])
    resistor = np.array([3e-6, 3e-6, 3e-6])
    other = np.array([4e-6, 4e-6, 4e-6])
    return {"frequency": frequency, "onoise_spectrum": np.hypot(resistor * np.sqrt(2), other),
            "onoise_n.xpreamp.x1.nr1": resistor, "onoise_n.xpreamp.x2.nr1": resistor,
            "onoise_n.xpreamp.x3.nsg13_lv_pmos": other, "onoise_n.xintegrator.x4.nr1": 10 * resistor}


def test_noise_share_known_answer(tmp_path):
    # Two resistors of 3 uV/rtHz and one device of 4 uV/rtHz: 18 of 34 units of power, 52.9%.
    path = tmp_path / "noise.raw"
    write_raw(path, noise_vectors(), 3)
    done = run("noise-share", path, "--within", "xpreamp", "--suffix", ".nr1")
    assert done.returncode == 0, done.stderr
    values = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(values["noise_share_pct"]) == pytest.approx(100 * 18 / 34, rel=1e-6)
    assert values["noise_devices"] == "2"


def test_noise_share_needs_its_devices(tmp_path):
    path = tmp_path / "noise.raw"
    write_raw(path, noise_vectors(), 3)
    done = run("noise-share", path, "--within", "xbias", "--suffix", ".nr1")
    assert done.returncode != 0 and "noise_share_pct" not in done.stdout


@pytest.mark.parametrize("cut", ["", "Values:", "points"])
def test_garbled_raw_file_fails(tmp_path, cut):
    path = tmp_path / "noise.raw"
    write_raw(path, noise_vectors(), 3)
    text = path.read_text()
    if cut == "points":
        text = text.rsplit("\n", 3)[0] + "\n"
    elif cut:
        text = text.replace(cut, "")
    else:
        text = ""
    path.write_text(text)
    done = run("noise-share", path, "--within", "xpreamp", "--suffix", ".nr1")
    assert done.returncode != 0 and "noise_share_pct" not in done.stdout


# PREAMP RECOVERY

TAU = 100e-6
BAND = 0.01 * 100e6 * 3e-9
TO_BAND = TAU * math.log(0.3 / BAND)  # 100 us times ln(100), from 0.3 V off the final value


def exponential(time, start, final, offset, tau=TAU):
    return np.where(time < start, final + offset, final + offset * np.exp(-(time - start) / tau))


@pytest.mark.parametrize("offset", [0.3, -0.3])
def test_recovery_time_known_answer(offset):
    time = np.linspace(0, 2e-3, 4001)
    signal = exponential(time, 200e-6, 0.4, offset)
    seconds = measure.recovery_time(time, signal, 150e-6, 2e-3, BAND, 100e-6)
    assert seconds == pytest.approx(50e-6 + TO_BAND, rel=0.01)


def test_recovery_time_follows_the_band():
    time = np.linspace(0, 2e-3, 4001)
    signal = exponential(time, 0, 0.4, 0.3)
    narrow = measure.recovery_time(time, signal, 0, 2e-3, BAND / 2, 100e-6)
    assert narrow - measure.recovery_time(time, signal, 0, 2e-3, BAND, 100e-6) == pytest.approx(TAU * math.log(2), rel=0.01)


def test_recovery_time_inside_the_band_is_zero():
    time = np.linspace(0, 1e-3, 2001)
    signal = exponential(time, 0, 0.4, BAND / 2)
    assert measure.recovery_time(time, signal, 0, 1e-3, BAND, 100e-6) == 0


def test_recovery_time_of_a_slow_signal_fails():
    time = np.linspace(0, 1e-3, 2001)
    signal = exponential(time, 0, 0.4, 0.3, tau=10 * TAU)
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.recovery_time(time, signal, 0, 1e-3, BAND, 100e-6)


def test_recovery_time_of_a_signal_stuck_at_a_rail_fails():
    time = np.linspace(0, 1e-3, 2001)
    with pytest.raises(measure.MeasureError, match="DC solution"):
        measure.recovery_time(time, np.full_like(time, 0.015), 0, 1e-3, BAND, 100e-6, expected=0.4)


def test_recovery_time_needs_a_hold_window_after_the_event():
    time = np.linspace(0, 1e-3, 2001)
    with pytest.raises(measure.MeasureError):
        measure.recovery_time(time, np.full_like(time, 0.4), 950e-6, 1e-3, BAND, 100e-6)


@pytest.mark.parametrize("overload", [4, -4])
def test_excursion_finds_the_overload_in_either_direction(overload):
    time = np.linspace(0, 1e-3, 1001)
    current = np.where((time > 300e-6) & (time < 500e-6), overload * 3e-9, 0.9e-9)
    start, end = measure.excursion(time, current)
    assert start == pytest.approx(300.5e-6, abs=1e-6) and end == pytest.approx(500e-6, abs=1e-6)


def recovery_record(first, second, stop=3e-3, overload=4):
    """Supply ramp to 1.2 V over 10 us, 0.3 of 3 nA, and 4 times full scale from 1.5 ms to 1.7 ms.
    vp settles from first (V off its final value) after 9 us, and from second after 1.7 ms."""
    time = np.linspace(0, stop, int(stop / 0.5e-6) + 1)
    supply = np.clip(time / 10e-6, 0, 1) * 1.2
    overloaded = (time > 1.5e-3) & (time < 1.7e-3)
    current = np.where(overloaded, overload * 3e-9, 0.9e-9)
    power_up = exponential(time, 9e-6, 0.4, first)
    recovery = exponential(time, 1.7e-3, 0.4, second)
    vp = np.where(time <= 1.5e-3, power_up, np.where(overloaded, 0.4 + second, recovery))
    return np.column_stack([time, supply, current, vp])


def write_transfer(path, ohms=100e6, rest=0.49):
    inputs = np.linspace(-1.5e-9, 1.5e-9, 11)
    write(path, ["i-sweep", "v(vp)"], np.column_stack([inputs, rest - ohms * inputs]))


@pytest.mark.parametrize("first, second", [(0.3, -0.3), (-0.3, 0.3)])
def test_recovery_command_line_in_either_order(tmp_path, first, second):
    write(tmp_path / "recovery.dat", ["time", "supply", "input", "vp"], recovery_record(first, second))
    write_transfer(tmp_path / "transfer.dat")
    done = run("recovery", tmp_path / "recovery.dat", "--transfer", tmp_path / "transfer.dat", "--full-scale", 3e-9)
    assert done.returncode == 0, done.stderr
    values = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.strip().split("\n"))}
    assert values["power_up_us"] == pytest.approx(TO_BAND * 1e6, rel=0.01)
    assert values["overload_recovery_us"] == pytest.approx(TO_BAND * 1e6, rel=0.01)


def test_recovery_band_follows_the_measured_transimpedance(tmp_path):
    write(tmp_path / "recovery.dat", ["time", "supply", "input", "vp"], recovery_record(0.3, -0.3))
    write_transfer(tmp_path / "transfer.dat", ohms=200e6, rest=0.58)
    done = run("recovery", tmp_path / "recovery.dat", "--transfer", tmp_path / "transfer.dat", "--full-scale", 3e-9)
    assert done.returncode == 0, done.stderr
    power_up = float(done.stdout.split("\n")[0].split("=")[1])
    assert power_up == pytest.approx((TO_BAND - TAU * math.log(2)) * 1e6, rel=0.01)


def test_recovery_that_never_settles_fails_on_the_command_line(tmp_path):
    record = recovery_record(0.3, -0.3)
    record[:, 3] = np.where(record[:, 0] < 1.7e-3, record[:, 3], 0.015)
    write(tmp_path / "recovery.dat", ["time", "supply", "input", "vp"], record)
    write_transfer(tmp_path / "transfer.dat")
    done = run("recovery", tmp_path / "recovery.dat", "--transfer", tmp_path / "transfer.dat", "--full-scale", 3e-9)
    assert done.returncode != 0 and "overload_recovery_us" not in done.stdout


def test_recovery_cut_short_fails_on_the_command_line(tmp_path):
    write(tmp_path / "recovery.dat", ["time", "supply", "input", "vp"], recovery_record(0.3, -0.3, stop=1.9e-3))
    write_transfer(tmp_path / "transfer.dat")
    done = run("recovery", tmp_path / "recovery.dat", "--transfer", tmp_path / "transfer.dat", "--full-scale", 3e-9)
    assert done.returncode != 0 and "overload_recovery_us" not in done.stdout


@pytest.mark.parametrize("broken", ["missing", "garbled", "transfer", "column"])
def test_recovery_needs_its_files(tmp_path, broken):
    record = tmp_path / "recovery.dat"
    names = ["time", "supply", "current", "vp"] if broken == "column" else ["time", "supply", "input", "vp"]
    write(record, names, recovery_record(0.3, -0.3))
    write_transfer(tmp_path / "transfer.dat")
    if broken == "missing":
        record.unlink()
    elif broken == "garbled":
        record.write_text(record.read_text()[:-40] + "x\n")
    elif broken == "transfer":
        (tmp_path / "transfer.dat").unlink()
    done = run("recovery", record, "--transfer", tmp_path / "transfer.dat", "--full-scale", 3e-9)
    assert done.returncode != 0 and "power_up_us" not in done.stdout
