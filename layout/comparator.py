from drawing import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, PITCH, PSD, SOURCE_DRAIN, VIA1, VIA2,
                     Drawing, write)

PORTS = ["vdd", "vss", "clk", "inp", "inn", "out", "out_n"]

# Each left-hand net and its right-hand twin share a lane, and mirroring a device swaps them.
TWINS = {"inp": "inn", "side_p": "side_n", "set_n": "set", "out": "out_n", "out_pull": "out_n_pull"}
TWINS.update({right: left for left, right in TWINS.items()})

# M3 columns, counted outwards from COLUMN_START on each side of the axis. The first net of a pair
# owns the column on the left, the second its mirror image on the right. Each latch node owns an
# inner column on its drain side and an outer one on its gate side, with an empty slot between them,
# because with the columns side by side Magic found 4.0 fF between set and set_n (1.4 fF now).
COLUMN_START = 2.8
COLUMNS = [
    ("inp", "inn"),
    ("set_n", "set"),
    None,
    ("set", "set_n"),
    None,
    ("side_p", "side_n"),
    ("vdd", "vdd"),
    ("clock_n", "clock_n"),
    ("out", "out_n"),
    ("out_n", "out"),
    ("vss", "vss"),
]


def twin(net):
    return TWINS.get(net, net)


def lane_key(net):
    return min(net, twin(net))


def width_of(segment):
    return len(segment["gates"]) * (segment["l"] + SOURCE_DRAIN) + SOURCE_DRAIN


def mirrored(segment):
    return dict(segment, x=-segment["x"] - width_of(segment),
                diffusions=[twin(net) for net in reversed(segment["diffusions"])],
                gates=[twin(net) for net in reversed(segment["gates"])])


def left(kind, right_edge, w, l, diffusions, gates):
    segment = {"kind": kind, "x": 0.0, "w": w, "l": l, "diffusions": diffusions, "gates": gates}
    return dict(segment, x=right_edge - width_of(segment))


def centred(kind, w, l, diffusions, gates):
    segment = {"kind": kind, "x": 0.0, "w": w, "l": l, "diffusions": diffusions, "gates": gates}
    return dict(segment, x=-width_of(segment) / 2)


class MirrorDrawing(Drawing):
    def __init__(self, name, ports):
        super().__init__(name, ports)
        self.columns = {}
        for index, pair in enumerate(COLUMNS):
            if not pair:
                continue
            left_net, right_net = pair
            x = COLUMN_START + index * PITCH
            self.columns.setdefault(left_net, []).append(-x)
            self.columns.setdefault(right_net, []).append(x)
        self.columns["tail"] = [0.0]
        self.columns["clk"] = [0.0]

    def band(self, y, halves, centres=(), gate_order=(), well="vdd"):
        """A row of left-hand segments, their mirror images and segments centred on the axis, with one
        lane for each net and its twin. A supply named in gate_order gets a shield lane of its own."""
        segments = list(halves) + [mirrored(segment) for segment in halves] + list(centres)
        sd_y, activ, gate_y, tap_y = self.lanes(y, segments, lane_key, gate_order)
        spans = self.place(segments, activ, sd_y, gate_y, lane_key)

        # shields
        for net in gate_order:
            if net in ("vdd", "vss"):
                for x in self.columns[net]:
                    self.track(net, gate_y[net], x)

        return self.taps(spans, activ, tap_y, well)

    def crossings(self, y, lanes):
        """Full lanes between the columns of a net, one lane each, for the nets that cross the axis."""
        for index, net in enumerate(lanes):
            for x in self.columns[net]:
                self.track(net, y + 0.5 + index * PITCH, x)
        return y + 0.5 + len(lanes) * PITCH + 0.5

    # TAIL
    def tail(self, y, half_span):
        """The 0.15 um tail stands on the axis with its channel running upwards, source below on the
        n-tap of the band underneath, drain above, and a gate contact on each side, so it is its own
        mirror image."""
        strip, head, gap, length = 0.075, 0.18, 0.2, 5.0
        source = y + head
        gate_bottom = source + head + gap
        gate_top = gate_bottom + length
        drain = gate_top + gap + head

        self.box(ACTIV, -strip, source, strip, drain)
        for centre in (source, drain):
            self.square(ACTIV, 0.0, centre, 2 * head)
            self.square(CONT, 0.0, centre, 0.16)
        self.box(PSD, -strip - 0.33, source - head - 0.3, strip + 0.33, drain + head + 0.3)
        self.box(GATPOLY, -strip - 0.18, gate_bottom, strip + 0.18, gate_top)
        self.box(NWELL, -half_span, y - 1.2, half_span, drain + head + 0.6)

        # source down to the n-tap
        self.box(METAL1, -0.13, y - 1.33, 0.13, source + 0.13)

        # gate contacts to the clock_n lane
        gate_y = gate_bottom + 0.15
        for side in (-1, 1):
            x = side * 0.5
            self.box(GATPOLY, side * (strip + 0.18), gate_bottom, x + side * 0.15, gate_bottom + 0.3)
            self.square(CONT, x, gate_y, 0.16)
            self.square(METAL1, x, gate_y, 0.4)
            self.square(VIA1, x, gate_y, 0.19)
            self.track("clock_n", gate_y, x)

        # drain to the tail column
        self.square(METAL1, 0.0, drain, 0.4)
        self.square(VIA1, 0.0, drain, 0.19)
        self.track("tail", drain, 0.0)

    # WIRING
    def wire(self, low, high, y):
        # a lone via gets 0.5 um of M2, above the minimum area of 0.144 um2
        middle, half = (low + high) / 2, max(0.25, (high - low) / 2 + 0.2)
        self.box(METAL2, middle - half, y - 0.15, middle + half, y + 0.15)

    def finish(self):
        """Each M2 track runs out to the columns of its net on its own side of the axis, or to both if
        it spans the axis, and each column joins its tracks in M3."""
        attached = {}
        for (net, y), (low, high) in self.tracks.items():
            if net not in self.columns:
                if sum(1 for other, _ in self.tracks if other == net) > 1:
                    raise ValueError(f"{net} has several tracks and no column")
                self.wire(low, high, y)
                continue
            if twin(net) == net:
                reach = self.columns[net]
            elif high < 0:
                reach = [x for x in self.columns[net] if x <= 0]
            elif low > 0:
                reach = [x for x in self.columns[net] if x >= 0]
            else:
                reach = self.columns[net]
            if not reach:
                raise ValueError(f"{net} at y = {y} has no column on its side")
            for x in reach:
                self.square(VIA2, x, y, 0.19)
                attached.setdefault((net, x), []).append(y)
            self.wire(min([low] + reach), max([high] + reach), y)

        # A column runs as far as its mirror image does, so both sides of a pair carry the same M3.
        for (net, x), ys in attached.items():
            ys = ys + attached.get((twin(net), -x), [])
            self.box(METAL3, x - 0.15, min(ys) - 0.3, x + 0.15, max(ys) + 0.3)
        for net in self.ports:
            x = self.columns[net][0]
            self.label(METAL3, net, x, min(attached[(net, x)]) - 0.15)


def build():
    drawing = MirrorDrawing("comparator", PORTS)

    # SR LATCH AND CLOCK BUFFER, NMOS
    # One NOR gate on each side of the axis, the clock inverter between them.
    y = drawing.band(0.0, [
        left("n", -0.85, 1.0, 0.13, ["vss", "out", "vss"], ["set_n", "out_n"]),
    ], [
        centred("n", 1.0, 0.13, ["clock_n", "vss"], ["clk"]),
    ])

    # SR LATCH AND CLOCK BUFFER, PMOS
    # The clock inverter's PMOS is two 0.5 um fingers around its output, so it mirrors onto itself.
    y = drawing.band(y, [
        left("p", -1.4, 2.0, 0.13, ["vdd", "out_pull", "out"], ["set_n", "out_n"]),
    ], [
        centred("p", 1.0, 0.13, ["vdd", "clock_n", "vdd"], ["clk", "clk"]),
    ])

    # CROSSINGS
    # The order reads the same backwards with each node swapped for its twin, so set and set_n lie
    # alike against every other lane. Magic still couples lanes across a shield lane.
    y = drawing.crossings(y, ["vss", "out", "vss", "set", "vss", "set_n", "vss", "out_n", "vss"])

    # RESET AND LATCH NMOS
    y = drawing.band(y, [
        left("n", -0.3, 0.5, 0.13, ["side_p", "vss", "set_n", "vss"], ["clock_n", "clock_n", "set"]),
    ])

    # INPUT PAIR AND LATCH PMOS
    # A vdd lane between the latch gates and the inputs keeps the latch's swing off inp and inn.
    y = drawing.band(y, [
        left("p", -1.13, 1.0, 0.13, ["set_n", "side_p"], ["set"]),
    ], [
        centred("p", 1.0, 0.26, ["side_p", "tail", "side_n"], ["inp", "inn"]),
    ], gate_order=["set", "vdd", "inp"])

    # TAIL
    drawing.tail(y, 1.0)

    drawing.finish()
    return drawing.cell


def main():
    write(build(), "comparator.gds")


if __name__ == "__main__":
    main()
