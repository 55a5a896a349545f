import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
SALBLOCK = (28, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
MIM = (36, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
EXTBLOCK = (111, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
POLYRES = (128, 0)
VMIM = (129, 0)
METALS = [None, METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [None, VIA1, VIA2, VIA3, VIA4]

PITCH = 0.7            # M2 tracks and M3 bus lines
SOURCE_DRAIN = 0.38    # contact plus 0.11 to each gate
CONTACT_PITCH = 0.36
HEAD = 0.30             # a narrow device's contact head, contact plus 0.07 on every side
CONTACT_TO_GATE = 0.14  # so that a widened head clears the gate by 0.07


def spice_parameter(circuit, name):
    """A length in um from a .param line of circuits/CIRCUIT.spice, so the drawing follows the schematic."""
    text = (ROOT / "circuits" / f"{circuit}.spice").read_text()
    return float(re.search(rf"\.param\s+{name}\s*=\s*([\d.]+)u", text).group(1))


def snap(value):
    return round(value / 0.005) * 0.005


def with_dummies(segments):
    """Each segment that names a dummy net gets a finger of its own size at each end, on islands of that net."""
    placed = []
    for segment in segments:
        net = segment.get("dummy")
        if not net:
            placed.append(segment)
            continue
        island = dict(segment, diffusions=[net, net], gates=[net], dummy=None)
        step = segment["l"] + 2 * SOURCE_DRAIN + 0.21
        main = dict(segment, x=segment["x"] + step, dummy=None)
        right = main["x"] + len(segment["gates"]) * (segment["l"] + SOURCE_DRAIN) + SOURCE_DRAIN + 0.21
        placed += [island, main, dict(island, x=right)]
    return placed


class Drawing:
    def __init__(self, name, ports):
        self.cell = gdstk.Cell(name)
        self.ports = ports
        self.tracks = {}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, net, x, y, size=0.3):
        pin = (layer[0], 2)
        self.square(pin, x, y, size)
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=pin[0], texttype=pin[1]))

    # VIAS
    def stack(self, x, y, bottom, top):
        for metal in range(bottom, top):
            self.square(VIAS[metal], x, y, 0.19)
        for metal in range(bottom, top + 1):
            self.square(METALS[metal], x, y, 0.4)

    def track(self, net, y, x):
        left, right = self.tracks.get((net, snap(y)), (x, x))
        self.tracks[(net, snap(y))] = (min(left, x), max(right, x))

    def riser(self, net, x, start, y):
        # M1 from a contact down or up to the net's M2 track, with the via's end cap
        end = y - 0.145 if y < start else y + 0.145
        self.box(METAL1, x - 0.105, start, x + 0.105, end)
        self.square(VIA1, x, y, 0.19)
        self.track(net, y, x)

    # TRANSISTORS
    def mos(self, kind, x, y, w, l, diffusions, gates):
        if w < HEAD:
            return self.narrow_mos(kind, x, y, w, l, diffusions, gates)
        pitch = l + SOURCE_DRAIN
        width = len(gates) * pitch + SOURCE_DRAIN
        self.box(ACTIV, x, y, x + width, y + w)
        if kind == "p":
            self.box(PSD, x - 0.18, y - 0.3, x + width + 0.18, y + w + 0.3)
        count = max(1, int((w - 0.3) / CONTACT_PITCH) + 1)
        first = y + w / 2 - (count - 1) * CONTACT_PITCH / 2
        pins = []
        for index, net in enumerate(diffusions):
            cx = x + index * pitch + SOURCE_DRAIN / 2
            for row in range(count):
                self.square(CONT, cx, first + row * CONTACT_PITCH, 0.16)
            pins.append(("sd", net, cx, first + (count - 1) * CONTACT_PITCH + 0.13))
        cy = y + w + 0.45
        for index, net in enumerate(gates):
            left = x + SOURCE_DRAIN + index * pitch
            cx = left + l / 2
            if l >= 0.3:
                self.box(GATPOLY, left, y - 0.18, left + l, cy + 0.15)
            else:
                self.box(GATPOLY, left, y - 0.18, left + l, cy)
                self.square(GATPOLY, cx, cy, 0.3)
            self.square(CONT, cx, cy, 0.16)
            pins.append(("gate", net, cx, cy - 0.13))
        return width, pins

    def narrow_mos(self, kind, x, y, w, l, diffusions, gates):
        # Below 0.3 um the channel cannot hold a contact, so each source and drain gets a square head
        # of active around its contact, as the kit's own transistor cell draws it.
        pitch = l + 2 * CONTACT_TO_GATE + 0.16
        width = HEAD + len(gates) * pitch
        middle = y + w / 2
        self.box(ACTIV, x, y, x + width, y + w)
        if kind == "p":
            self.box(PSD, x - 0.18, y - 0.3, x + width + 0.18, y + w + 0.3)
        pins = []
        for index, net in enumerate(diffusions):
            cx = x + HEAD / 2 + index * pitch
            self.square(ACTIV, cx, middle, HEAD)
            self.square(CONT, cx, middle, 0.16)
            pins.append(("sd", net, cx, middle + 0.13))
        cy = y + w + 0.45
        for index, net in enumerate(gates):
            left = x + HEAD / 2 + 0.08 + CONTACT_TO_GATE + index * pitch
            if l >= 0.3:
                self.box(GATPOLY, left, y - 0.18, left + l, cy + 0.15)
            else:
                self.box(GATPOLY, left, y - 0.18, left + l, cy)
                self.square(GATPOLY, left + l / 2, cy, 0.3)
            self.square(CONT, left + l / 2, cy, 0.16)
            pins.append(("gate", net, left + l / 2, cy - 0.13))
        return width, pins

    # TAPS
    def tap(self, kind, net, x0, x1, y):
        self.box(ACTIV, x0, y - 0.18, x1, y + 0.18)
        if kind == "p":
            self.box(PSD, x0 - 0.03, y - 0.21, x1 + 0.03, y + 0.21)
        count = int((x1 - x0 - 0.36) / CONTACT_PITCH) + 1
        start = (x0 + x1) / 2 - (count - 1) * CONTACT_PITCH / 2
        for index in range(count):
            self.square(CONT, start + index * CONTACT_PITCH, y, 0.16)
        self.box(METAL1, start - 0.2, y - 0.13, start + (count - 1) * CONTACT_PITCH + 0.2, y + 0.13)
        for index in range(0, count, 6):
            self.square(VIA1, start + index * CONTACT_PITCH, y, 0.19)
            self.track(net, y, start + index * CONTACT_PITCH)

    def band(self, y, segments, well="vdd"):
        """A row of transistor segments with source and drain tracks below, gate tracks above and taps on top."""
        segments = with_dummies(segments)
        sd_y, activ, gate_y, tap_y = self.lanes(y, segments)
        spans = self.place(segments, activ, sd_y, gate_y)
        return self.taps(spans, activ, tap_y, well)


    def well_band(self, y, groups):
        """A row of PMOS groups, each in an n-well of its own net, that share the source, drain and gate
        tracks, as (top, source and drain track heights, gate track heights). Each further well has its
        tap one pitch higher, because its track would otherwise run into the previous tap on its way
        left to the bus."""
        groups = [(with_dummies(segments), well) for segments, well in groups]
        sd_y, activ, gate_y, tap_y = self.lanes(y, [segment for segments, _ in groups for segment in segments])
        top = y
        for index, (segments, well) in enumerate(groups):
            spans = self.place(segments, activ, sd_y, gate_y)
            top = max(top, self.taps(spans, activ, tap_y + index * PITCH, well))
        return top, sd_y, gate_y
    def lanes(self, y, segments, key=lambda net: net, gate_order=()):
        """Heights of the source and drain tracks, the active area, the gate tracks and the taps. Nets
        with the same key share a track height."""
        sd_keys = list(dict.fromkeys(key(net) for segment in segments for net in segment["diffusions"]))
        gate_nets = list(gate_order) + [net for segment in segments for net in segment["gates"]]
        gate_keys = list(dict.fromkeys(key(net) for net in gate_nets))
        sd_y = {net: y + 0.5 + index * PITCH for index, net in enumerate(sd_keys)}
        activ = y + 0.5 + len(sd_keys) * PITCH + 0.6
        tallest = max(segment["w"] for segment in segments)
        gate_y = {net: activ + tallest + 1.2 + index * PITCH for index, net in enumerate(gate_keys)}
        tap_y = activ + tallest + 1.2 + len(gate_keys) * PITCH + 0.5
        return sd_y, activ, gate_y, tap_y

    def place(self, segments, activ, sd_y, gate_y, key=lambda net: net):
        """Draws the segments and their risers, and gives the spans of each kind."""
        spans = {"n": [], "p": []}
        for segment in segments:
            width, pins = self.mos(segment["kind"], segment["x"], activ, segment["w"], segment["l"],
                                   segment["diffusions"], segment["gates"])
            spans[segment["kind"]].append((segment["x"], segment["x"] + width))
            for role, net, cx, start in pins:
                self.riser(net, cx, start, (sd_y if role == "sd" else gate_y)[key(net)])
        return spans

    def taps(self, spans, activ, tap_y, well):
        """The substrate tap over the NMOS, the well tap and n-well over the PMOS; gives the next band's y."""
        if spans["n"]:
            x0, x1 = min(s[0] for s in spans["n"]), max(s[1] for s in spans["n"])
            self.tap("p", "vss", x0, x1, tap_y)
        if spans["p"]:
            ntap_y = tap_y + 1.2 if spans["n"] else tap_y
            x0, x1 = min(s[0] for s in spans["p"]), max(s[1] for s in spans["p"])
            self.tap("n", well, x0, x1, ntap_y)
            self.box(NWELL, x0 - 0.6, activ - 0.6, x1 + 0.6, ntap_y + 0.6)
            tap_y = ntap_y
        return tap_y + 1.2

    # RESISTORS
    def rhigh(self, x, y, length):
        heads = (y - 0.28, y + length + 0.28)
        for head in heads:
            self.box(CONT, x + 0.07, head - 0.08, x + 0.43, head + 0.08)
            self.box(METAL1, x + 0.02, head - 0.13, x + 0.48, head + 0.13)
        self.box(GATPOLY, x, y - 0.43, x + 0.5, y)
        self.box(GATPOLY, x, y + length, x + 0.5, y + length + 0.43)
        self.box(POLYRES, x, y, x + 0.5, y + length)
        return heads

    def implants(self, x0, x1, y, length):
        for layer in (PSD, NSD, EXTBLOCK):
            self.box(layer, x0 - 0.18, y - 0.61, x1 + 0.18, y + length + 0.61)
        self.box(SALBLOCK, x0 - 0.2, y, x1 + 0.2, y + length)

    def resistor_band(self, y, x, strips, extra_x, extra, outside):
        """Equal unit strips at 1 um pitch with jumpers between neighbours, and single strips of other lengths."""
        top_nets = [strip[0] for strip in strips] + [strip[1] for strip in extra]
        bottom_nets = [strip[1] for strip in strips] + [strip[2] for strip in extra]
        length = strips[0][2]
        tallest = max([length] + [strip[0] for strip in extra])
        xs = [x + index for index in range(len(strips))] + [extra_x + 3 * index for index in range(len(extra))]

        def tapped(nets, index):
            # Neighbours on one net are joined by jumpers; the first head of each such run gets a riser
            # if the net leaves the array or has another run.
            if index >= len(strips):
                return True
            runs = [i for i in range(len(strips)) if nets[i] == nets[index] and (i == 0 or nets[i - 1] != nets[i])]
            return index in runs and (nets[index] in outside or len(runs) > 1)

        bottom_tracks = list(dict.fromkeys(net for i, net in enumerate(bottom_nets) if tapped(bottom_nets, i)))
        top_tracks = list(dict.fromkeys(net for i, net in enumerate(top_nets) if tapped(top_nets, i)))
        body = y + 1.0 + len(bottom_tracks) * PITCH + 0.6
        bottom_y = {net: body - 1.2 - index * PITCH for index, net in enumerate(bottom_tracks)}
        top_y = {net: body + tallest + 1.2 + index * PITCH for index, net in enumerate(top_tracks)}

        heads = []
        for index, sx in enumerate(xs):
            strip_length = length if index < len(strips) else extra[index - len(strips)][0]
            heads.append(self.rhigh(sx, body, strip_length))
            if index >= len(strips):
                self.implants(sx, sx + 0.5, body, strip_length)
        self.implants(xs[0], xs[len(strips) - 1] + 0.5, body, length)

        for nets, side, tracks in ((bottom_nets, 0, bottom_y), (top_nets, 1, top_y)):
            for index, net in enumerate(nets):
                head = heads[index][side]
                if 0 < index < len(strips) and nets[index - 1] == net:
                    self.box(METAL1, xs[index - 1] + 0.02, head - 0.13, xs[index] + 0.48, head + 0.13)
                if tapped(nets, index) and net in tracks:
                    self.riser(net, xs[index] + 0.25, head, tracks[net])
        return body + tallest + 1.2 + len(top_tracks) * PITCH, xs, heads, top_nets

    # CAPACITORS
    def cmim(self, x, y, size):
        self.box(MIM, x, y, x + size, y + size)
        self.box(METAL5, x - 0.6, y - 0.6, x + size + 0.6, y + size + 0.6)
        self.box(TOPMETAL1, x - 0.04, y - 0.04, x + size + 0.04, y + size + 0.04)
        count = int((size - 2 * 0.38 - 0.42) / 1.26) + 1
        start = x + size / 2 - (count - 1) * 1.26 / 2
        for column in range(count):
            for row in range(count):
                self.square(VMIM, start + column * 1.26, y + size / 2 - (count - 1) * 0.63 + row * 1.26, 0.42)

    def top_landing(self, x, y, bottom):
        # a top plate reaches lower metal only on a Metal5 island clear of the bottom plate
        self.square(TOPMETAL1, x, y, 1.64)
        self.square(TOPVIA1, x, y, 0.42)
        self.square(METAL5, x, y, 0.8)
        self.stack(x, y, bottom, 5)

    def bottom_tab(self, net, cap_x, cap_y, size):
        tab_x, tab_y = cap_x + size + 1.2, cap_y + 1.6
        self.box(METAL5, cap_x + size, tab_y - 0.5, tab_x + 0.5, tab_y + 0.5)
        self.stack(tab_x, tab_y, 2, 5)
        self.track(net, tab_y, tab_x)

    def capacitor(self, top, bottom, x, landing_y, cap_y, size):
        """A cap_cmim whose top plate drops to an M2 track of its net below it and whose bottom plate
        leaves by a tab at its side."""
        self.top_landing(x + 1.0, landing_y, 2)
        self.track(top, landing_y, x + 1.0)
        self.cmim(x, cap_y, size)
        self.box(TOPMETAL1, x + 0.18, landing_y, x + 1.82, cap_y)
        self.bottom_tab(bottom, x, cap_y, size)

    # WIRING
    def finish(self, bus_left, bus_nets):
        lines = {}
        for (net, y), (left, right) in self.tracks.items():
            lines.setdefault(net, []).append(y)
        unjoined = [net for net, ys in lines.items() if len(ys) > 1 and net not in bus_nets]
        if unjoined:
            raise ValueError(f"nets on several tracks without a bus line: {unjoined}")
        bussed = [net for net in bus_nets if net in lines and (len(lines[net]) > 1 or net in self.ports)]
        bus_x = {net: bus_left + index * PITCH for index, net in enumerate(bussed)}
        for (net, y), (left, right) in self.tracks.items():
            if net in bus_x:
                left = bus_x[net]
                self.square(VIA2, left, y, 0.19)
            self.box(METAL2, left - 0.2, y - 0.15, right + 0.2, y + 0.15)
        for net, x in bus_x.items():
            low, high = min(lines[net]), max(lines[net])
            self.box(METAL3, x - 0.15, low - 0.3, x + 0.15, high + 0.3)
            if net in self.ports:
                self.label(METAL3, net, x, low - 0.15)


def write(cell, default_name):
    """Writes the cell to the path given on the command line, or to build/gds/NAME.gds."""
    out = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "gds" / default_name)
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(out)
