from drawing import (CONTACT_TO_GATE, HEAD, METAL2, METAL3, PITCH, SOURCE_DRAIN, VIA2, Drawing, snap,
                     with_dummies, write)

PORTS = ["vdd", "vss", "vbp", "vcm", "sense", "az", "phase_z", "phase_n", "aux_p", "aux_n"]

# Bus lines at the right edge, which faces the preamp's auxiliary pins. The phase lines come first and
# every store line stands between quiet lines. With zero_p beside phase_z_n, Magic found 3.1 fF between
# them (0.13 fF to zero_n), and the offset with az = 1 went from -2 pA to 80 pA. sense is the outermost
# line, and its one track lies below every phase line's reach.
BUS = ["phase_z_n", "phase_n_n", "az_n", "az", "phase_z", "phase_n", "mirror_left", "mirror_out", "left",
       "mirror_cascode_gate", "mirror_bias_drop", "cascode_gate", "replica_drop", "replica_tail", "tail",
       "zero_tail", "reference_drain", "probe_drain", "null_out", "zero_n", "zero_p", "vbp", "vdd", "aux_n",
       "aux_p", "vcm", "vss", "sense"]

# Source and drain tracks of the switch rows from the bottom: the drivers' outputs below vss, the
# stores between quiet tracks.
SWITCH_TRACKS = ["phase_z_n", "phase_n_n", "az_n", "vss", "aux_n", "aux_p", "vcm", "zero_n", "zero_p", "null_out"]

# Each store and its match get tracks and bus lines of the same length.
TWINS = [("zero_n", "zero_p"), ("aux_p", "aux_n")]

CAPACITOR = 51.6


def width_of(segment):
    if segment["w"] < HEAD:
        return HEAD + len(segment["gates"]) * (segment["l"] + 2 * CONTACT_TO_GATE + 0.16)
    return len(segment["gates"]) * (segment["l"] + SOURCE_DRAIN) + SOURCE_DRAIN


def extent(segment):
    island = segment["l"] + 2 * SOURCE_DRAIN + 0.21
    return width_of(segment) + (2 * island if segment.get("dummy") else 0.0)


def seg(kind, w, l, diffusions, gates, dummy=None):
    return {"kind": kind, "x": 0.0, "w": w, "l": l, "diffusions": diffusions, "gates": gates, "dummy": dummy}


def island(kind, w, l, net):
    return seg(kind, w, l, [net, net], [net])


def row(right, segments, gap):
    """Places the segments left to right with gap between them so that the last ends at right; a number
    in the list is extra space."""
    x = right - sum(item if isinstance(item, (int, float)) else extent(item) + gap for item in segments) + gap
    placed = []
    for segment in segments:
        if isinstance(segment, (int, float)):
            x += segment
            continue
        placed.append(dict(segment, x=x))
        x += extent(segment) + gap
    return placed


class NullingDrawing(Drawing):
    def __init__(self, name, ports):
        super().__init__(name, ports)
        self.columns = {}

    def even(self, keys):
        """Starts every track in keys where the leftmost of them starts."""
        keys = [key for key in keys if key in self.tracks]
        if len(keys) < 2:
            return
        start = min(self.tracks[key][0] for key in keys)
        for key in keys:
            self.tracks[key] = (start, self.tracks[key][1])

    def even_twins(self, *levels):
        for first, second in TWINS:
            for level in levels:
                if first in level and second in level:
                    self.even([(first, snap(level[first])), (second, snap(level[second]))])

    def band(self, y, segments, well="vdd", order=()):
        """A row as Drawing draws it; nets in order get the lowest source and drain tracks, in that order."""
        segments = with_dummies(segments)
        sd_y, activ, gate_y, tap_y = self.lanes(y, segments)
        if order:
            heights = sorted(sd_y.values())
            nets = [net for net in order if net in sd_y] + [net for net in sd_y if net not in order]
            sd_y = dict(zip(nets, heights))
        spans = self.place(segments, activ, sd_y, gate_y)
        self.even_twins(sd_y, gate_y)
        return self.taps(spans, activ, tap_y, well)

    def well_band(self, y, groups):
        top, sd_y, gate_y = super().well_band(y, groups)
        self.even_twins(sd_y, gate_y)
        return top

    # RESISTORS
    def strip(self, x, y, length, bottom, top, bottom_track, top_track):
        heads = self.rhigh(x, y, length)
        self.implants(x, x + 0.5, y, length)
        self.riser(bottom, x + 0.25, heads[0], bottom_track)
        self.riser(top, x + 0.25, heads[1], top_track)

    # WIRING
    def finish(self, bus_left, bus_nets):
        lines = {}
        for net, y in self.tracks:
            lines.setdefault(net, []).append(y)
        unjoined = [net for net, ys in lines.items() if len(ys) > 1 and net not in bus_nets and net not in self.columns]
        if unjoined:
            raise ValueError(f"nets on several tracks without a bus line: {unjoined}")
        bussed = [net for net in bus_nets if net in lines and (len(lines[net]) > 1 or net in self.ports)]
        columns = {net: bus_left + index * PITCH for index, net in enumerate(bussed)}
        columns.update(self.columns)
        for (net, y), (left, right) in self.tracks.items():
            if net in columns:
                x = columns[net]
                self.square(VIA2, x, y, 0.19)
                left, right = min(left, x), max(right, x)
            self.box(METAL2, left - 0.2, y - 0.15, right + 0.2, y + 0.15)

        # A twin's bus line runs as far as its partner's, so both carry the same M3.
        spans = {net: (min(lines[net]), max(lines[net])) for net in columns}
        for first, second in TWINS:
            if first in spans and second in spans:
                low = min(spans[first][0], spans[second][0])
                high = max(spans[first][1], spans[second][1])
                spans[first] = spans[second] = (low, high)
        for net, x in columns.items():
            low, high = spans[net]
            self.box(METAL3, x - 0.15, low - 0.3, x + 0.15, high + 0.3)
            if net in self.ports:
                self.label(METAL3, net, x, low - 0.15)


def build():
    drawing = NullingDrawing("nulling", PORTS)
    x0 = 1.0
    cap_x = x0 + 7.0
    column_step = CAPACITOR + 4.0
    edge = cap_x + column_step + CAPACITOR + 1.7   # every row ends here, next to the bus

    # MIRROR
    # xmirror_diode and xmirror_out share their source between dummies, xreplica_sink beside them
    y = drawing.band(0.0, row(edge, [
        seg("n", 2, 16, ["mirror_left", "vss", "mirror_out"], ["left", "left"], dummy="vss"),
        2.0,
        seg("n", 5.3, 16, ["cascode_gate", "vss"], ["left"]),
    ], 1.0))

    # MIRROR CASCODES AND BIAS DIODE
    # The two cascodes face each other, drains outwards, between dummies, so that each is the
    # other's mirror image.
    y = drawing.band(y, row(edge, [
        island("n", 2, 4, "vss"),
        seg("n", 2, 4, ["left", "mirror_left"], ["mirror_cascode_gate"]),
        seg("n", 2, 4, ["mirror_out", "null_out"], ["mirror_cascode_gate"]),
        island("n", 2, 4, "vss"),
        2.0,
        seg("n", 5.3, 4, ["mirror_cascode_gate", "mirror_bias_drop"], ["mirror_cascode_gate"]),
    ], 0.21))

    # PMOS SOURCES AND CASCODES
    y = drawing.band(y, row(edge, [
        seg("p", 1, 2, ["tail", "vdd"], ["vbp"]),
        seg("p", 1, 4, ["zero_tail", "vdd"], ["vbp"]),
        seg("p", 4, 2, ["replica_tail", "vdd"], ["vbp"]),
        seg("p", 2, 2, ["mirror_cascode_gate", "vdd"], ["vbp"]),
        1.0,
        island("p", 4, 1, "vdd"),
        seg("p", 4, 1, ["left", "reference_drain"], ["cascode_gate"]),
        seg("p", 4, 1, ["probe_drain", "null_out"], ["cascode_gate"]),
        island("p", 4, 1, "vdd"),
        1.0,
        seg("p", 4, 1, ["replica_drop", "cascode_gate"] * 2 + ["replica_drop"], ["cascode_gate"] * 4),
    ], 0.3))

    # INPUT PAIRS AND PROBE SWITCHES
    # Both pairs are ABBA in 2 um fingers with a dummy at each end, each in an n-well on its own
    # common source. The probe switches share the probe diffusion right beside the probe gates, and
    # probe joins them on a short M3 column of its own instead of a bus line.
    switch = row(edge, [seg("n", 0.15, 0.13, ["vcm", "probe", "sense"], ["phase_n_n", "phase_n"])], 0.0)
    probe_column = switch[0]["x"] - 1.6
    main = row(probe_column - 1.6, [
        seg("p", 2, 1, ["reference_drain", "tail", "probe_drain", "tail", "reference_drain"],
            ["vcm", "probe", "probe", "vcm"], dummy="tail"),
    ], 0.0)
    zero = row(main[0]["x"] - 3.0, [
        seg("p", 2, 1, ["reference_drain", "zero_tail", "probe_drain", "zero_tail", "reference_drain"],
            ["zero_p", "zero_n", "zero_n", "zero_p"], dummy="zero_tail"),
    ], 0.0)
    replica = row(zero[0]["x"] - 3.0, [seg("p", 4, 1, ["vss", "replica_tail"] * 2 + ["vss"], ["vcm"] * 4)], 0.0)
    drawing.columns["probe"] = probe_column
    y = drawing.well_band(y, [(replica, "replica_tail"), (zero, "zero_tail"), (main, "tail"),
                                            (switch, None)])

    # STORE SWITCHES AND PHASE DRIVERS
    # Each store switch and its match is a transmission gate with half-size dummies on the store side,
    # and both are drawn alike in the same columns of the NMOS and PMOS rows. The phase drivers stand at the
    # far end of the rows, away from the probe.
    def switches(kind, on, off, park):
        driver_width = 1.0 if kind == "p" else 0.5
        groups = []
        for source, store, gate, dummy_gate in (("null_out", "zero_n", on["z"], off["z"]),
                                                 ("vcm", "zero_p", on["z"], off["z"]),
                                                 ("null_out", "aux_p", on["n"], off["n"]),
                                                 ("vcm", "aux_n", on["n"], off["n"])):
            groups += [seg(kind, 0.5, 0.25, [source, store], [gate]), seg(kind, 0.25, 0.25, [store, store],
                                                                            [dummy_gate]), 1.0]
        for store in ("zero_n", "zero_p", "aux_p", "aux_n"):
            groups += [seg(kind, 0.5, 0.25, [store, "vcm"], [park])]
        rail = "vdd" if kind == "p" else "vss"
        return row(edge, [
            seg(kind, driver_width, 0.13, ["phase_z_n", rail, "phase_n_n"], ["phase_z", "phase_n"]),
            seg(kind, driver_width, 0.13, ["az_n", rail], ["az"]),
            4.0,
        ] + groups, 0.3)

    y = drawing.band(y, switches("n", {"z": "phase_z", "n": "phase_n"}, {"z": "phase_z_n", "n": "phase_n_n"}, "az_n"),
                     order=SWITCH_TRACKS)
    y = drawing.band(y, switches("p", {"z": "phase_z_n", "n": "phase_n_n"}, {"z": "phase_z", "n": "phase_n"}, "az"),
                     order=SWITCH_TRACKS)

    # STORAGE CAPACITORS AND BIAS RESISTORS
    # The four capacitors are one 2 x 2 array with each pair on a diagonal, so both pairs share the
    # array's centre. Each top plate drops to a landing of its own height, because the tracks of a row
    # pass under its neighbour's landing on their way to the bus.
    base = y + 1.0
    lower_cap = base + 3.0
    upper_landing = lower_cap + CAPACITOR + 2.6
    upper_cap = upper_landing + PITCH + 1.5
    drawing.capacitor("zero_n", "vss", cap_x, base + 1.0, lower_cap, CAPACITOR)
    drawing.capacitor("aux_p", "vss", cap_x + column_step, base + 1.0 + PITCH, lower_cap, CAPACITOR)
    drawing.capacitor("aux_n", "vss", cap_x, upper_landing, upper_cap, CAPACITOR)
    drawing.capacitor("zero_p", "vss", cap_x + column_step, upper_landing + PITCH, upper_cap, CAPACITOR)
    drawing.even([("zero_n", snap(base + 1.0)), ("zero_p", snap(upper_landing + PITCH))])
    drawing.even([("aux_p", snap(base + 1.0 + PITCH)), ("aux_n", snap(upper_landing))])

    # xreplica_drop and xmirror_bias_drop stand left of the array, their head tracks clear of the
    # landings and the bottom plate tabs.
    body = base + 4.5
    drawing.strip(x0, body, 60.0, "replica_drop", "replica_tail", base + 2.4, body + 61.2)
    drawing.strip(x0 + 3.0, body, 88.0, "mirror_bias_drop", "vss", base + 2.4 + PITCH, body + 89.2)

    drawing.finish(edge + 3.0, BUS)
    return drawing.cell


def main():
    write(build(), "nulling.gds")


if __name__ == "__main__":
    main()
