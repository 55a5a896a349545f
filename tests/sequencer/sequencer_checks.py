import json
import os
import random

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, Timer, ValueChange
from cocotb.utils import get_sim_time

import sequencer_reference as reference

HALF_PERIOD_NS = 500
EDGE_MARGIN_NS = 20     # inputs change no closer than this to a clock edge
RESET_AT_NS = 100
RESET_CYCLES = 4
WAIT_LIMIT = 3 * reference.FRAME
STOP_EDGES = 3          # az sampled, synchronised, phases low
REPORTED = 5
SEED = 11


class Tally:
    def __init__(self, log, case):
        self.log = log
        self.case = case
        self.checks = 0
        self.failures = 0

    def check(self, passed, message):
        self.checks += 1
        if not passed:
            self.failures += 1
            if self.failures <= REPORTED:
                self.log.error("%s: %s", self.case, message)

    def record(self, test):
        with open(os.environ["SEQUENCER_CHECKS"], "a") as stream:
            stream.write(json.dumps({"test": test, "case": self.case, "checks": self.checks,
                                     "failures": self.failures}) + "\n")


def level(signal):
    value = signal.value
    return int(value) if value.is_resolvable else None


def now_ps():
    return get_sim_time("ps")


async def clock(dut):
    while True:
        await Timer(HALF_PERIOD_NS, "ns")
        dut.clk.value = 1
        await Timer(HALF_PERIOD_NS, "ns")
        dut.clk.value = 0


class Recorder:
    """Inputs at every falling edge, the phases just after it, and every change of a phase."""

    def __init__(self, dut):
        self.dut = dut
        self.edges = []
        self.levels = []
        self.falling_times = set()
        self.reset_times = set()
        self.changes = []
        self.reset_seen = False
        cocotb.start_soon(self.sample())
        cocotb.start_soon(self.watch_reset())
        cocotb.start_soon(self.watch(dut.phase_z, "phase_z"))
        cocotb.start_soon(self.watch(dut.phase_n, "phase_n"))

    async def sample(self):
        while True:
            await FallingEdge(self.dut.clk)
            self.falling_times.add(now_ps())
            inputs = (level(self.dut.az), level(self.dut.rst_n), self.reset_seen)
            self.reset_seen = False
            await ReadOnly()
            self.edges.append(inputs)
            self.levels.append((level(self.dut.phase_z), level(self.dut.phase_n)))

    async def watch_reset(self):
        while True:
            await ValueChange(self.dut.rst_n)
            if level(self.dut.rst_n) == 0:
                self.reset_seen = True
                self.reset_times.add(now_ps())

    async def watch(self, signal, name):
        while True:
            await ValueChange(signal)
            self.changes.append((now_ps(), name, str(signal.value)))


# STIMULUS

async def mid_cycle(dut, rng):
    """Waits from a falling edge to a random time between edges, away from both."""
    await FallingEdge(dut.clk)
    low = rng.uniform(EDGE_MARGIN_NS, HALF_PERIOD_NS - EDGE_MARGIN_NS)
    await Timer(round(low + rng.choice((0, HALF_PERIOD_NS))), "ns")


async def cycles(dut, count):
    for _ in range(count):
        await FallingEdge(dut.clk)


async def settled(dut, count):
    """Waits count falling edges and until the recorder has the phases after the last."""
    await cycles(dut, count)
    await ReadOnly()
    await Timer(1, "ns")


async def wait_for(dut, tally, recorder, wanted, held):
    """Steps falling edges until the phases have shown the state wanted for held edges."""
    for _ in range(WAIT_LIMIT):
        await settled(dut, 1)
        if [reference.state(levels) for levels in recorder.levels[-held:]] == [wanted] * held:
            return
    tally.check(False, f"no {wanted} phase held for {held} cycles within {WAIT_LIMIT} cycles")


def check_idle(dut, tally, where):
    tally.check((level(dut.phase_z), level(dut.phase_n)) == (0, 0),
                f"phase_z {dut.phase_z.value} phase_n {dut.phase_n.value} {where}")


async def reset(dut, tally, rng, where):
    """Asserts rst_n between edges and checks both phases at once, before any edge."""
    await mid_cycle(dut, rng)
    dut.rst_n.value = 0
    await Timer(1, "ns")
    check_idle(dut, tally, f"right after reset {where}")
    await release(dut, rng)


async def release(dut, rng):
    await cycles(dut, RESET_CYCLES)
    await mid_cycle(dut, rng)
    dut.rst_n.value = 1


async def start(dut, tally, az=0):
    """Asserts reset with the clock stopped low, checks the phases, then starts the clock. Every
    test starts here, so the reference starts from reset."""
    dut.clk.value = 0
    dut.bit_in.value = 0
    dut.az.value = az
    dut.rst_n.value = 1
    await Timer(RESET_AT_NS, "ns")
    recorder = Recorder(dut)
    await Timer(1, "ns")
    dut.rst_n.value = 0
    await Timer(1, "ns")
    check_idle(dut, tally, "right after reset, no clock edge")
    cocotb.start_soon(clock(dut))
    return recorder


async def finish(dut):
    await FallingEdge(dut.clk)
    await Timer(HALF_PERIOD_NS // 5, "ns")


# JUDGEMENT

def judge(tally, recorder):
    """The phases against the reference sequencer, edge by edge, and against the rules of the
    frame, the az pin, reset and the clock."""
    expected = reference.expected_phases(recorder.edges)
    for index, (got, wanted) in enumerate(zip(recorder.levels, expected)):
        tally.check(got == wanted, f"phases {got} after falling edge {index}, the reference gives {wanted}")
        tally.check(got != (1, 1), f"both phases high after falling edge {index}")
        _, rst_n, _ = recorder.edges[index]
        if rst_n == 0:
            tally.check(got == (0, 0), f"phases {got} in reset at falling edge {index}")
        if index >= reference.SYNC_EDGES and recorder.edges[index - reference.SYNC_EDGES][0] == 0:
            tally.check(got == (0, 0), f"phases {got} at falling edge {index}, with az low two edges before")
    tally.check(len(expected) == len(recorder.levels), "the reference and the record differ in length")

    faults = reference.frame_faults(recorder.levels)
    tally.check(not faults, "; ".join(faults[:REPORTED]))
    faults = reference.stray_changes(recorder.changes, recorder.falling_times, recorder.reset_times)
    tally.check(not faults, "; ".join(faults[:REPORTED]))


def whole_runs(recorder, wanted):
    """Runs of the state wanted that are followed by one idle cycle, from the record."""
    found = reference.runs(recorder.levels)
    return [length for index, (state, length) in enumerate(found[:-2])
            if state == wanted and found[index + 1] == [reference.IDLE, 1]]


async def stop_and_check(dut, tally, recorder, rng, where):
    """Drops az between edges, and checks that both phases are low by the edge STOP_EDGES after."""
    await mid_cycle(dut, rng)
    dut.az.value = 0
    dropped = len(recorder.levels)
    await settled(dut, STOP_EDGES)
    after = recorder.levels[dropped + STOP_EDGES - 1:]
    tally.check(after != [] and all(levels == (0, 0) for levels in after),
                f"phases {after[:1]} {STOP_EDGES} edges after az dropped {where}")


# TESTS

@cocotb.test()
async def reset_and_start(dut):
    tally = Tally(dut._log, "reset with az high, then release")
    rng = random.Random(SEED)
    recorder = await start(dut, tally, az=1)
    await cycles(dut, RESET_CYCLES)
    await mid_cycle(dut, rng)
    released = len(recorder.levels)
    dut.rst_n.value = 1
    await cycles(dut, 3 * reference.FRAME)
    await finish(dut)

    after = [reference.state(levels) for levels in recorder.levels[released:]]
    first = next((index for index, state in enumerate(after) if state != reference.IDLE), None)
    tally.check(first == reference.SYNC_EDGES,
                f"the first phase after release comes at falling edge {first}, not {reference.SYNC_EDGES}")
    tally.check(first is not None and after[first] == reference.Z, "the first phase after release is not Z")
    judge(tally, recorder)
    tally.record("reset_and_start")
    assert tally.failures == 0, f"{tally.failures} failed checks"


@cocotb.test()
async def frames(dut):
    tally = Tally(dut._log, "az raised between edges, six frames")
    rng = random.Random(SEED + 1)
    recorder = await start(dut, tally)
    await release(dut, rng)
    await cycles(dut, 10)
    await mid_cycle(dut, rng)
    dut.az.value = 1
    await cycles(dut, 6 * reference.FRAME)
    await finish(dut)

    z_runs, n_runs = whole_runs(recorder, reference.Z), whole_runs(recorder, reference.N)
    tally.check(len(z_runs) >= 5 and len(n_runs) >= 5, f"{len(z_runs)} Z and {len(n_runs)} N phases in six frames")
    tally.check(all(length == reference.PHASE_CYCLES for length in z_runs + n_runs),
                f"phase lengths {z_runs} (Z) and {n_runs} (N)")
    judge(tally, recorder)
    tally.record("frames")
    assert tally.failures == 0, f"{tally.failures} failed checks"


@cocotb.test()
async def az_low(dut):
    tally = Tally(dut._log, "az held low")
    rng = random.Random(SEED + 2)
    recorder = await start(dut, tally)
    await release(dut, rng)
    await cycles(dut, 5 * reference.FRAME)
    await finish(dut)

    busy = [index for index, levels in enumerate(recorder.levels) if levels != (0, 0)]
    tally.check(busy == [], f"a phase is high at falling edges {busy[:5]} with az low")
    tally.check(all(value == "0" for _, _, value in recorder.changes), "a phase rose with az low")
    judge(tally, recorder)
    tally.record("az_low")
    assert tally.failures == 0, f"{tally.failures} failed checks"


@cocotb.test()
async def az_drop(dut):
    tally = Tally(dut._log, "az dropped in the middle of Z and of N")
    rng = random.Random(SEED + 3)
    recorder = await start(dut, tally, az=1)
    await release(dut, rng)

    await wait_for(dut, tally, recorder, reference.Z, 15)
    await stop_and_check(dut, tally, recorder, rng, "in Z")
    await cycles(dut, 40)
    await mid_cycle(dut, rng)
    dut.az.value = 1
    await wait_for(dut, tally, recorder, reference.N, 12)
    await stop_and_check(dut, tally, recorder, rng, "in N")
    await cycles(dut, 40)
    await mid_cycle(dut, rng)
    dut.az.value = 1
    await cycles(dut, 3 * reference.FRAME)
    await finish(dut)

    z_runs, n_runs = whole_runs(recorder, reference.Z), whole_runs(recorder, reference.N)
    tally.check(len(z_runs) >= 4 and len(n_runs) >= 2, f"{len(z_runs)} whole Z and {len(n_runs)} whole N phases")
    judge(tally, recorder)
    tally.record("az_drop")
    assert tally.failures == 0, f"{tally.failures} failed checks"


@cocotb.test()
async def reset_mid_frame(dut):
    tally = Tally(dut._log, "reset in the middle of Z and of N")
    rng = random.Random(SEED + 4)
    recorder = await start(dut, tally, az=1)
    await release(dut, rng)

    await wait_for(dut, tally, recorder, reference.Z, 20)
    await reset(dut, tally, rng, "in Z")
    await wait_for(dut, tally, recorder, reference.N, 9)
    await reset(dut, tally, rng, "in N")
    await cycles(dut, 3 * reference.FRAME)
    await finish(dut)

    z_runs, n_runs = whole_runs(recorder, reference.Z), whole_runs(recorder, reference.N)
    tally.check(len(z_runs) >= 4 and len(n_runs) >= 2, f"{len(z_runs)} whole Z and {len(n_runs)} whole N phases")
    judge(tally, recorder)
    tally.record("reset_mid_frame")
    assert tally.failures == 0, f"{tally.failures} failed checks"
