from drawing import PITCH, Drawing, write

PORTS = ["vdd", "vss", "q", "q_n", "vdac_lo", "vdac_hi", "vd"]


def build():
    drawing = Drawing("dac", PORTS)
    x0 = len(PORTS) * PITCH + 2.0

    def seg(kind, x, diffusions, gates):
        return {"kind": kind, "x": x0 + x, "w": 1.0, "l": 0.13, "diffusions": diffusions, "gates": gates}

    # SWITCHES
    # Every switch is drawn in 1 um fingers that share their vd diffusions, so vd is one strip of M2
    # under the row. NMOS: three low fingers, then the high one. PMOS: eight high fingers, then the low one.
    drawing.band(0.0, [
        seg("n", 0, ["vdac_lo", "vd", "vdac_lo", "vd", "vdac_hi"], ["q_n"] * 3 + ["q"]),
        seg("p", 4.5, ["vd", "vdac_hi"] * 4 + ["vd", "vdac_lo"], ["q_n"] * 8 + ["q"]),
    ])

    drawing.finish(1.0, PORTS)
    return drawing.cell


def main():
    write(build(), "dac.gds")


if __name__ == "__main__":
    main()
