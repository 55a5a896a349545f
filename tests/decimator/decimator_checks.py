import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge

import reference

FULL_SCALE_A = 3e-9
DC_INPUTS = (-1.0, -0.6, -0.25, 0.0, 0.3, 0.65, 1.0)   # of full scale
SINE_LEVEL_DBFS = -1
SINE_HZ = 200
SETTLE_CYCLES = 1000    # preamp pole and integrator after an input change, left out
RESET_CYCLES = 3
DC_WORDS = 5
SINE_WORDS = 24         # a little over one period of the sine
HELD_WORDS = 4
REPORTED = 5            # failed checks logged in full for each case


class Tally:
    def __init__(self, log, case):
        self.log = log
        self.case = case
        self.checks = 0
        self.failures = 0
        self.worst = 0.0        # largest input error, counts

    def check(self, passed, message):
        self.checks += 1
        if not passed:
            self.failures += 1
            if self.failures <= REPORTED:
                self.log.error("%s: %s", self.case, message)

    def record(self, test):
        with open(os.environ["DECIMATOR_CHECKS"], "a") as stream:
            stream.write(json.dumps({"test": test, "case": self.case, "checks": self.checks,
                                     "failures": self.failures, "worst": self.worst}) + "\n")


def parameters():
    return json.loads(Path(os.environ["DECIMATOR_PARAMETERS"]).read_text())


def level(signal):
    value = signal.value
    return int(value) if value.is_resolvable else None


# STIMULUS AND COLLECTION

async def set_input(dut, offset_a=0.0, amplitude_a=0.0, frequency_hz=0.0, forced=None):
    await FallingEdge(dut.clk)
    dut.offset_a.value = offset_a
    dut.amplitude_a.value = amplitude_a
    dut.frequency_hz.value = frequency_hz
    dut.forced.value = forced is not None
    dut.forced_level.value = forced or 0


async def run_case(dut, tally, channel, words_wanted):
    """Settles the model on its new input, resets the decimator between two edges, then reads a bit
    and the model's input at every edge until words_wanted words have left."""
    for _ in range(SETTLE_CYCLES):
        await FallingEdge(dut.clk)
        channel.edge(float(dut.iin.value))
        await RisingEdge(dut.clk)
        channel.edge(float(dut.iin.value))

    # RESET
    await FallingEdge(dut.clk)
    channel.edge(float(dut.iin.value))
    dut.rst_n.value = 0
    for _ in range(RESET_CYCLES):
        await RisingEdge(dut.clk)
        channel.edge(float(dut.iin.value))
        await FallingEdge(dut.clk)
        falling_vp = channel.edge(float(dut.iin.value))
        tally.check(level(dut.data) == 0 and level(dut.valid) == 0,
                    f"data {dut.data.value} and valid {dut.valid.value} in reset")
    dut.rst_n.value = 1

    # BITS, DENSITIES AND WORDS
    # A decimator that never raises valid must not hang the run, so the cycles are counted.
    bits, densities, words = [], [], []
    for _ in range(words_wanted * reference.DECIMATION):
        await RisingEdge(dut.clk)
        rising_vp = channel.edge(float(dut.iin.value))
        bit = level(dut.bit_in)
        tally.check(bit is not None, f"bit_in is {dut.bit_in.value} at rising edge {len(bits)}")
        bits.append(bit or 0)
        densities.append(channel.density(falling_vp, rising_vp))

        await FallingEdge(dut.clk)
        falling_vp = channel.edge(float(dut.iin.value))
        due = len(bits) % reference.DECIMATION == 0
        valid = level(dut.valid)
        tally.check(valid == due, f"valid is {dut.valid.value} after bit {len(bits)}")
        if valid:
            data = level(dut.data)
            tally.check(data is not None, f"data is {dut.data.value} in word {len(words)}")
            words.append(data if data is not None else -1)
    tally.check(len(words) == words_wanted, f"{len(words)} words in {len(bits)} bits, not {words_wanted}")
    return bits, densities, words


def check_words(tally, bits, words, expected, bound):
    reference_words = reference.sinc2_words(bits)
    count = min(len(words), len(reference_words))
    for index in range(count):
        tally.check(words[index] == reference_words[index],
                    f"word {index} is {words[index]}, the reference sinc2 gives {reference_words[index]}")
    for index in range(1, count):
        distance = words[index] - expected[index]
        tally.worst = max(tally.worst, abs(distance))
        tally.check(abs(distance) <= bound,
                    f"word {index} is {words[index]}, {distance:+.1f} counts from the input's {expected[index]:.1f}")


def model_expectation(tally, densities):
    inside = all(0.0 <= density <= 1.0 for density in densities)
    tally.check(inside, "the model's input calls for a density outside 0 to 1, so the loop bound does not hold")
    return reference.frame_sums(densities)


# TESTS

@cocotb.test()
async def dc_inputs(dut):
    values = parameters()
    bound = reference.error_bound(values)
    dut._log.info("input error bound %.1f counts: %s", bound, reference.error_terms(values))
    failures = 0
    for fraction in DC_INPUTS:
        tally = Tally(dut._log, f"dc {fraction:+.2f} of full scale")
        channel = reference.Channel(values)
        await set_input(dut, offset_a=fraction * FULL_SCALE_A)
        bits, densities, words = await run_case(dut, tally, channel, DC_WORDS)
        check_words(tally, bits, words, model_expectation(tally, densities), bound)
        tally.record("dc_inputs")
        failures += tally.failures
        dut._log.info("%s: words %s, worst input error %.1f counts", tally.case, words, tally.worst)
    assert failures == 0, f"{failures} failed checks"


@cocotb.test()
async def sine(dut):
    values = parameters()
    bound = reference.error_bound(values)
    tally = Tally(dut._log, f"sine {SINE_LEVEL_DBFS} dBFS {SINE_HZ} Hz")
    channel = reference.Channel(values)
    amplitude = FULL_SCALE_A * 10 ** (SINE_LEVEL_DBFS / 20)
    await set_input(dut, amplitude_a=amplitude, frequency_hz=SINE_HZ)
    bits, densities, words = await run_case(dut, tally, channel, SINE_WORDS)
    expected = model_expectation(tally, densities)
    check_words(tally, bits, words, expected, bound)
    tally.record("sine")
    dut._log.info("%s: worst input error %.1f counts against a bound of %.1f", tally.case, tally.worst, bound)
    assert tally.failures == 0, f"{tally.failures} failed checks"


async def held(dut, forced, test):
    tally = Tally(dut._log, f"bit_in held at {forced}")
    channel = reference.Channel(parameters())
    await set_input(dut, forced=forced)
    bits, _, words = await run_case(dut, tally, channel, HELD_WORDS)
    check_words(tally, bits, words, [forced * reference.FULL_WORD] * len(words), 0)
    tally.record(test)
    assert tally.failures == 0, f"{tally.failures} failed checks"


@cocotb.test()
async def all_zeros(dut):
    await held(dut, 0, "all_zeros")


@cocotb.test()
async def all_ones(dut):
    await held(dut, 1, "all_ones")
