from drawing import PITCH, Drawing, write

PORTS = ["vdd", "vss", "vbp", "vp", "vd", "vcm", "vi"]
STRIP = 61.7


def chain(start, end, count, name):
    """Series strips from start to end, turned at alternate heads so that neighbours share a head."""
    nodes = [start] + [f"{name}{index}" for index in range(1, count)] + [end]
    return [(nodes[index], nodes[index + 1]) if index % 2 == 0 else (nodes[index + 1], nodes[index])
            for index in range(count)]


def build():
    drawing = Drawing("integrator", PORTS)
    bus_nets = PORTS + ["vx", "tail", "stage1", "mirror", "miller", "tap"]
    x0 = len(bus_nets) * PITCH + 2.0

    def seg(kind, x, w, l, diffusions, gates, dummy=None):
        return {"kind": kind, "x": x0 + x, "w": w, "l": l, "diffusions": diffusions, "gates": gates, "dummy": dummy}

    # LOAD MIRROR AND DRIVER
    # Mirror diode A and output B in two fingers each, ABBA with a dummy at each end
    y = drawing.band(0.0, [
        seg("n", 0, 1.5, 24, ["mirror", "vss", "stage1", "vss", "mirror"], ["mirror"] * 4, dummy="vss"),
        seg("n", 151, 6, 6, ["vi", "vss"], ["stage1"]),
    ])

    # TAIL AND OUTPUT SOURCES
    y = drawing.band(y, [
        seg("p", 0, 4, 2, ["tail", "vdd", "tail"], ["vbp", "vbp"]),
        seg("p", 8, 4, 2, ["vi", "vdd"] * 4 + ["vi"], ["vbp"] * 8),
    ])

    # INPUT PAIR
    # A (vcm, drain stage1) and B (vx, drain mirror) as ABBA four times in 10 um fingers, a dummy at
    # each end, in its own n-well on the common source
    y = drawing.band(y, [
        seg("p", 0, 10, 4, ["stage1", "tail", "mirror", "tail"] * 4 + ["stage1"], ["vcm", "vx", "vx", "vcm"] * 4,
            dummy="tail"),
    ], well="tail")

    # RESISTOR ARRAY
    # Rin, Rdac, the tap divider and Roff in one array of equal strips, dummies at both ends
    strips = [("vss", "vss")]
    strips += chain("vp", "vx", 17, "input")
    strips += chain("vd", "vx", 10, "dac")
    strips += chain("vcm", "tap", 2, "top")
    strips += chain("tap", "vss", 8, "bottom")
    strips += chain("vx", "offset", 18, "offset")
    strips += [("offset", "half")] * 2 + [("tap", "half")] * 3
    strips += [("vss", "vss")]
    strips = [(top, bottom, STRIP) for top, bottom in strips]
    extra = [(24.0, "stage1", "miller")]
    array_x = x0 + 1.0
    y, xs, heads, top_nets = drawing.resistor_band(y + 1.0, array_x, strips, array_x + len(strips) + 4, extra,
                                                   set(bus_nets))

    # INTEGRATING AND MILLER CAPACITORS
    # Top plates on vx and miller, bottom plates on vi, so that vx sees no Metal5 plate
    cap_y = y + 3.0
    cint_x = x0 + 2.0
    drawing.capacitor("vx", "vi", cint_x, y + 1.0, cap_y, 36.5)
    drawing.capacitor("miller", "vi", cint_x + 44.0, y + 1.0 + PITCH, cap_y, 20.0)

    drawing.finish(1.0, bus_nets)
    return drawing.cell


def main():
    write(build(), "integrator.gds")


if __name__ == "__main__":
    main()
