FRAME = 64
PHASE_CYCLES = 31
SYNC_EDGES = 2          # falling edges from az to the synchronised az
IDLE, Z, N, BOTH, UNKNOWN = "-", "Z", "N", "ZN", "X"


class Sequencer:
    """Phase levels after each falling edge of clk, as the sequencer is specified."""

    def __init__(self):
        self.clear()

    def clear(self):
        self.synchronised = [0] * SYNC_EDGES
        self.count = 0
        self.phases = (0, 0)

    def falling_edge(self, az):
        running = self.synchronised[-1]
        self.phases = (int(running and self.count < PHASE_CYCLES),
                       int(running and FRAME // 2 <= self.count < FRAME // 2 + PHASE_CYCLES))
        self.count = (self.count + 1) % FRAME if running else 0
        self.synchronised = [int(bool(az))] + self.synchronised[:-1]
        return self.phases


def expected_phases(edges):
    """(phase_z, phase_n) after each falling edge. Every edge is (az, rst_n, reset_seen): az and
    rst_n at the edge, and whether rst_n was low at any time since the edge before."""
    sequencer = Sequencer()
    phases = []
    for az, rst_n, reset_seen in edges:
        if reset_seen or not rst_n:
            sequencer.clear()
        if rst_n:
            sequencer.falling_edge(az)
        phases.append(sequencer.phases)
    return phases


def state(levels):
    z, n = levels
    if z is None or n is None:
        return UNKNOWN
    return {(0, 0): IDLE, (1, 0): Z, (0, 1): N, (1, 1): BOTH}[(z, n)]


def runs(levels):
    """Runs of equal state as [state, length]."""
    found = []
    for level in levels:
        current = state(level)
        if found and found[-1][0] == current:
            found[-1][1] += 1
        else:
            found.append([current, 1])
    return found


def frame_faults(levels):
    """Faults of a phase record against the frame rules alone, with no knowledge of az or reset.
    A phase that ends in one idle cycle ran a whole phase and hands over to the other one. A phase
    that ends in a longer idle was stopped, and may be short. After a stop, or at the start of the
    record, the next phase is Z. The runs at both ends of the record are cut, so their lengths are
    not judged. az low at a single falling edge gives a one-cycle stop, which these rules take for
    a handover, so a record must hold az low over two edges or more."""
    faults = []
    found = runs(levels)
    stopped = True
    for index, (current, length) in enumerate(found):
        first, last = index == 0, index == len(found) - 1
        if current in (BOTH, UNKNOWN):
            faults.append(f"run {index}: {length} cycles with phases {current}")
            stopped = True
            continue
        if current == IDLE:
            stopped = stopped or length > 1 or last
            continue
        if stopped and not first and current != Z:
            faults.append(f"run {index}: a frame starts with {current}, not Z")
        if not first and not last and length > PHASE_CYCLES:
            faults.append(f"run {index}: {current} for {length} cycles, more than {PHASE_CYCLES}")
        handover = index + 2 < len(found) and found[index + 1] == [IDLE, 1]
        if handover:
            following = found[index + 2][0]
            if not first and length != PHASE_CYCLES:
                faults.append(f"run {index}: {current} for {length} cycles before the handover, not {PHASE_CYCLES}")
            if following in (Z, N) and following == current:
                faults.append(f"run {index}: {current} follows {current} after one idle cycle")
        elif index + 1 < len(found) and found[index + 1][0] in (Z, N, BOTH):
            faults.append(f"run {index}: {current} turns into {found[index + 1][0]} with no idle cycle")
        stopped = False
    return faults


def stray_changes(changes, falling_edges, resets=()):
    """Changes, as (time, name, value), that fall neither at a falling edge of clk nor, to 0, at the
    assertion of reset, and signals that change more than once at one time (a glitch)."""
    faults = [f"{name} to {value} at {time} ps, off the falling edges" for time, name, value in changes
              if time not in falling_edges and not (time in resets and value == "0")]
    seen = set()
    for time, name, _ in changes:
        if (time, name) in seen:
            faults.append(f"{name} changes more than once at {time} ps")
        seen.add((time, name))
    return faults
