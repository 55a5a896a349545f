from drawing import PITCH, TOPMETAL1, Drawing, spice_parameter, write

# Every port but iin ends on a bus line at the left edge, where the nulling amplifier's cell will sit.
PORTS = ["vdd", "vss", "vbp", "sense", "range", "vcm", "vp", "aux_p", "aux_n"]


def build():
    drawing = Drawing("preamp", PORTS)
    length = spice_parameter("preamp", "unit_length")
    bus_nets = PORTS + ["tail", "aux_tail", "fold_n", "fold_p", "sink_gate", "cascode_gate", "cascode_drop", "mirror",
                        "mirror_drain", "stage1", "stage1_drain", "pcascode_gate", "pcascode_drop", "load_gate",
                        "miller", "shunt", "range_n"]
    x0 = len(bus_nets) * PITCH + 2.0

    def seg(kind, x, w, l, diffusions, gates, dummy=None):
        return {"kind": kind, "x": x0 + x, "w": w, "l": l, "diffusions": diffusions, "gates": gates, "dummy": dummy}

    # FOLDING SINKS
    # two rows crossed (AB over BA), a dummy at each end of each row, the diode beside
    y = drawing.band(0.0, [
        seg("n", 0, 6.2, 48, ["fold_p", "vss", "fold_n"], ["sink_gate"] * 2, dummy="vss"),
        seg("n", 198, 8, 48, ["sink_gate", "vss"], ["sink_gate"]),
    ])
    y = drawing.band(y, [
        seg("n", 0, 6.2, 48, ["fold_n", "vss", "fold_p"], ["sink_gate"] * 2, dummy="vss"),
    ])

    # NMOS CASCODES AND SECOND-STAGE LOAD
    y = drawing.band(y, [
        seg("n", 0, 4, 8, ["mirror", "fold_n"], ["cascode_gate"]),
        seg("n", 18, 4, 8, ["fold_p", "stage1"], ["cascode_gate"]),
        seg("n", 38, 4, 8, ["cascode_gate", "cascode_drop", "cascode_gate", "cascode_drop"], ["cascode_gate"] * 3),
        seg("n", 66, 4, 16, ["pcascode_gate", "vss", "load_gate"], ["load_gate", "load_gate"]),
        seg("n", 101, 4, 16, ["vp", "vss", "vp", "vss"], ["load_gate"] * 3),
    ])

    # PMOS BIAS UNITS AND CASCODES
    y = drawing.band(y, [
        seg("p", 0, 4, 2, ["vdd", "tail", "vdd"], ["vbp", "vbp"]),
        seg("p", 6, 4, 2, ["sink_gate", "vdd", "cascode_gate"], ["vbp", "vbp"]),
        seg("p", 12, 4, 2, ["load_gate", "vdd"], ["vbp"]),
        seg("p", 16, 4, 1, ["mirror", "mirror_drain"], ["pcascode_gate"]),
        seg("p", 19, 4, 1, ["stage1_drain", "stage1"], ["pcascode_gate"]),
        seg("p", 22, 4, 1, ["pcascode_gate", "pcascode_drop", "pcascode_gate", "pcascode_drop"], ["pcascode_gate"] * 3),
        seg("p", 30, 2.4, 2, ["aux_tail", "vdd"], ["vbp"]),
    ])

    # PMOS MIRROR AND DRIVER
    # The mirror pair shares its source with a dummy at each end; the driver is sixteen mirror units.
    y = drawing.band(y, [
        seg("p", 0, 2, 6, ["mirror_drain", "vdd", "stage1_drain"], ["mirror", "mirror"], dummy="vdd"),
        seg("p", 30, 2, 6, ["vp", "vdd"] * 8 + ["vp"], ["stage1"] * 16),
    ])

    # INPUT AND AUXILIARY PAIRS
    # Each pair is common centroid with a dummy at each end, in an n-well on its own common source: the
    # input pair ABBAABBA and the auxiliary pair ABBA, both in 4 um fingers.
    pair = ["fold_n", "tail", "fold_p", "tail", "fold_n", "tail", "fold_p", "tail", "fold_n"]
    auxiliary = ["fold_n", "aux_tail", "fold_p", "aux_tail", "fold_n"]
    y, _, _ = drawing.well_band(y, [
        ([seg("p", 0, 4, 2, pair, ["sense", "vcm", "vcm", "sense", "sense", "vcm", "vcm", "sense"], dummy="tail")],
         "tail"),
        ([seg("p", 29, 4, 4, auxiliary, ["aux_n", "aux_p", "aux_p", "aux_n"], dummy="aux_tail")], "aux_tail"),
    ])

    # RANGE SWITCH AND INVERTER
    # under R3b, the strips 34 to 39 of the network array
    switch_x = 34.0
    y = drawing.band(y + 1.0, [
        seg("n", switch_x, 10, 0.13, ["shunt", "vcm"] * 10 + ["shunt"], ["range_n"] * 20),
        seg("n", switch_x + 12, 0.5, 0.13, ["range_n", "vss"], ["range"]),
        seg("p", switch_x + 15, 1, 0.13, ["range_n", "vdd"], ["range"]),
    ])

    # T-NETWORK AND TAP DIVIDER
    # One array of unit strips, dummies at both ends. Series legs turn at alternate heads.
    strips = [("vss", "vss")]
    chains = [("iin", "tee", 18), ("tee", "vp", 3), ("tee", "tap", 2), ("tap", "vcm", 2), ("tap", "vss", 8)]
    for start, end, count in chains:
        nodes = [start] + [f"{start}_{end}_{index}" for index in range(1, count)] + [end]
        for index in range(count):
            first, second = nodes[index], nodes[index + 1]
            strips.append((first, second) if index % 2 == 0 else (second, first))
    strips += [("tee", "shunt")] * 6 + [("vss", "vss")]
    strips = [(top, bottom, length) for top, bottom in strips]
    extra = [(92.0, "cascode_drop", "vss"), (56.0, "vdd", "pcascode_drop"), (27.0, "stage1", "miller")]
    outside = set(bus_nets) | {"tee", "tap"}
    array_x = x0 + 1.0
    y, xs, heads, top_nets = drawing.resistor_band(y + 1.0, array_x, strips, array_x + len(strips) + 4, extra, outside)
    iin_x, iin_head = xs[top_nets.index("iin")] + 0.25, heads[top_nets.index("iin")][1]

    # FEEDBACK AND MILLER CAPACITORS
    # iin leaves the head of R1 at once for TopMetal1 and runs straight up to the top plate of Cf.
    drawing.top_landing(iin_x, iin_head, 1)
    cap_y = y + 3.0
    cf_x = iin_x - 1.0
    drawing.cmim(cf_x, cap_y, 23.0)
    drawing.box(TOPMETAL1, iin_x - 0.82, iin_head, iin_x + 0.82, cap_y)
    drawing.label(TOPMETAL1, "iin", iin_x, y, 1.64)
    drawing.bottom_tab("vp", cf_x, cap_y, 23.0)

    drawing.capacitor("miller", "vp", cf_x + 30.0, y + 1.0, cap_y, 31.0)

    drawing.finish(1.0, bus_nets)
    return drawing.cell


def main():
    write(build(), "preamp.gds")


if __name__ == "__main__":
    main()
