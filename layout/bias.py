from drawing import PITCH, SOURCE_DRAIN, Drawing, spice_parameter, write

PORTS = ["vdd", "vss", "vbp"]


def build():
    drawing = Drawing("bias", PORTS)
    bus_nets = PORTS + ["vn", "vs", "drain", "cascode", "ctl", "hold", "pull1", "pull2", "pull3"]
    x0 = len(bus_nets) * PITCH + 2.0

    def seg(kind, x, w, l, diffusions, gates, dummy=None):
        return {"kind": kind, "x": x0 + x, "w": w, "l": l, "diffusions": diffusions, "gates": gates, "dummy": dummy}

    # BETA MULTIPLIER PAIR
    # m1 between two groups of four m2 units, so that both share one centroid, and a dummy at each end
    finger = 2 + SOURCE_DRAIN
    island = finger + SOURCE_DRAIN + 0.21
    group = 4 * finger + SOURCE_DRAIN + 0.21
    y = drawing.band(0.0, [
        seg("n", 0, 10, 2, ["vss", "vss"], ["vss"]),
        seg("n", island, 10, 2, ["vs", "drain", "vs", "drain", "vs"], ["vn"] * 4),
        seg("n", island + group, 10, 2, ["vn", "vss"], ["vn"]),
        seg("n", 2 * island + group, 10, 2, ["vs", "drain", "vs", "drain", "vs"], ["vn"] * 4),
        seg("n", 2 * island + 2 * group, 10, 2, ["vss", "vss"], ["vss"]),
    ])

    # NMOS CASCODES AND INVERTER
    # c1 and c2 face each other, drains inwards, between dummies, in the 10 um fingers of m1
    y = drawing.band(y, [
        seg("n", 0, 10, 2, ["vss", "vss"], ["vss"]),
        seg("n", island, 10, 2, ["vn", "cascode"], ["cascode"]),
        seg("n", 2 * island, 10, 2, ["vbp", "drain"], ["cascode"]),
        seg("n", 3 * island, 10, 2, ["vss", "vss"], ["vss"]),
        seg("n", 4 * island + 3.0, 0.5, 1, ["hold", "vss"], ["ctl"]),
    ])

    # PMOS MIRROR AND START-UP
    # m3 and m4 share their source between dummies, and the start-up devices follow in the same well.
    # The mirror stays in single 4 um fingers like the op-amps' units on vbp. Split into two 2 um
    # fingers, m4 moved its Vgs by 3.5 mV, about a tenth of every current copied from vbp.
    y = drawing.band(y, [
        seg("p", 0, 4, 2, ["cascode", "vdd", "vbp"], ["vbp", "vbp"], dummy="vdd"),
        seg("p", 13.0, 4, 2, ["ctl", "vdd"], ["vbp"]),
        seg("p", 16.0, 0.5, 2, ["cascode", "vdd"], ["ctl"]),
        seg("p", 19.0, 0.5, 1, ["hold", "vdd"], ["ctl"]),
    ])

    # PULL-DOWNS
    # one 0.15 x 50 um device a row, so that the string fits the width of the rest
    for drain, source in (("ctl", "pull1"), ("pull1", "pull2"), ("pull2", "pull3"), ("pull3", "vss")):
        y = drawing.band(y, [seg("n", 0, 0.15, 50, [drain, source], ["hold"])])

    # RESISTOR
    # four unit strips from vs to vss, turning at alternate heads, with a dummy strip at each end
    length = spice_parameter("bias", "strip_length")
    nodes = ["vs", "resistor_1", "resistor_2", "resistor_3", "vss"]
    strips = [("vss", "vss")]
    for index in range(4):
        first, second = nodes[index], nodes[index + 1]
        strips.append((first, second) if index % 2 == 0 else (second, first))
    strips.append(("vss", "vss"))
    strips = [(top, bottom, length) for top, bottom in strips]
    y = drawing.resistor_band(y + 1.0, x0 + 1.0, strips, x0 + 1.0, [], set(bus_nets))[0]

    # KEEP CAPACITOR
    # top plate on ctl through a landing below it, bottom plate on vss
    drawing.capacitor("ctl", "vss", x0, y + 1.0, y + 3.0, 10.0)

    drawing.finish(1.0, bus_nets)
    return drawing.cell


def main():
    write(build(), "bias.gds")


if __name__ == "__main__":
    main()
