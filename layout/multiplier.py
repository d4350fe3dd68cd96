# ----------------------------------------------------------------------------
# multiplier.py
# Drawn multiplier core, written as GDS with gdstk
# ----------------------------------------------------------------------------

import sys

import gdstk

# ----------------------------------------------------------------------------
# Kit layers (GDS layer, datatype)
# ----------------------------------------------------------------------------

LAYER = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via1":    (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "via4":    (71, 44),
    "met5":    (72, 20),
    "urpm":    (79, 20),
    "capm":    (89, 44),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "npc":     (95, 20),
    "lvtn":    (125, 44),
}
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

# ----------------------------------------------------------------------------
# Sizes, equal to cells/multiplier.spice
# ----------------------------------------------------------------------------

GATE_L       = 0.35
RECT_FINGERS = 4      # rectifier fingers
RECT_WF      = 2.0    # rectifier finger width
REF_WF       = 1.0    # threshold generator, one finger
FEED_LEGS    = 24     # serpentine legs of each feed resistor
FEED_LEG     = 40.95  # leg length, body only
PUMP_SIDE    = 15.0
HOLD_SIDE    = 20.0
GATE_HOLD    = 6.0
STAGES       = 3

SD      = 0.29    # diffusion length beside a gate, also ad/as in the schematic
GRID    = 0.005
TRACK   = 0.8     # channel track pitch
STUB_W  = 0.4     # vertical met3 stub width
PITCH_X = 1.0     # smallest distance between two stubs


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.stubs = []   # (x, y, net) of every pin that a met3 stub joins to the channel

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        layer_number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))

    def label(self, layer, x, y, text):
        layer_number, texttype = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number, texttype=texttype))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """An array of square cuts centred in a box."""
        count_x = max(1, int((x1 - x0 + space) // (size + space)))
        count_y = max(1, int((y1 - y0 + space) // (size + space)))
        start_x = (x0 + x1 - count_x * size - (count_x - 1) * space) / 2
        start_y = (y0 + y1 - count_y * size - (count_y - 1) * space) / 2
        for i in range(count_x):
            for j in range(count_y):
                x = start_x + i * (size + space)
                y = start_y + j * (size + space)
                self.rect(layer, x, y, x + size, y + size)

    # ------------------------------------------------------------------------
    # Vias
    # ------------------------------------------------------------------------

    def via1(self, x, y):
        self.rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.rect("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.rect("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def via2(self, x, y):
        self.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect("met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.rect("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via3(self, x, y):
        self.rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.rect("met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    # ------------------------------------------------------------------------
    # MOS, fingers upright, gate bar above the diffusion
    # ------------------------------------------------------------------------

    def mos(self, x0, y0, kind, fingers, width, nets):
        """Draw a MOS with its lower left diffusion corner at (x0, y0).

        The nets are given as (outer, centre, gate). Even strips, the outer
        ones among them, share one met2 bus and odd strips another, so the
        centre terminal always lies between two outer ones.
        """
        pitch = GATE_L + SD
        length = fingers * GATE_L + (fingers + 1) * SD
        x1, y1 = x0 + length, y0 + width
        self.rect("diff", x0, y0, x1, y1)
        self.rect("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        self.rect("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)

        # gates and their bar
        bar_y0, bar_y1 = y1 + 0.25, y1 + 0.6
        for i in range(fingers):
            gx = x0 + SD + i * pitch
            self.rect("poly", gx, y0 - 0.13, gx + GATE_L, bar_y0 + 0.01)
        first_gate = x0 + SD
        last_gate = x0 + SD + (fingers - 1) * pitch + GATE_L
        bar_x0, bar_x1 = min(first_gate, x0 + length / 2 - 0.3), max(last_gate, x0 + length / 2 + 0.3)
        self.rect("poly", bar_x0, bar_y0, bar_x1, bar_y1)
        cy = (bar_y0 + bar_y1) / 2
        self.cuts("licon", bar_x0 + 0.08, cy - 0.085, bar_x1 - 0.08, cy + 0.085, 0.17, 0.17)
        self.rect("npc", bar_x0 - 0.02, cy - 0.185, bar_x1 + 0.02, cy + 0.185)
        self.rect("li", bar_x0, cy - 0.085, bar_x1, cy + 0.085)
        self.cuts("mcon", bar_x0 + 0.03, cy - 0.085, bar_x1 - 0.03, cy + 0.085, 0.17, 0.19)
        self.rect("met1", bar_x0 - 0.03, cy - 0.145, bar_x1 + 0.03, cy + 0.145)

        # source and drain strips
        bus_h = min(0.6, (width - 0.4) / 2)
        outer_bus = (y0 + 0.1, y0 + 0.1 + bus_h)
        centre_bus = (y1 - 0.1 - bus_h, y1 - 0.1)
        for j in range(fingers + 1):
            xc = x0 + SD / 2 + j * pitch
            self.cuts("licon", xc - 0.085, y0 + 0.06, xc + 0.085, y1 - 0.06, 0.17, 0.17)
            self.rect("li", xc - 0.085, y0 - 0.02, xc + 0.085, y1 + 0.02)
            self.cuts("mcon", xc - 0.085, y0 + 0.06, xc + 0.085, y1 - 0.06, 0.17, 0.19)
            self.rect("met1", xc - 0.13, y0 - 0.02, xc + 0.13, y1 + 0.02)
            bus = outer_bus if j % 2 == 0 else centre_bus
            self.rect("via1", xc - 0.075, (bus[0] + bus[1]) / 2 - 0.075, xc + 0.075, (bus[0] + bus[1]) / 2 + 0.075)
        return {
            "box": (x0, y0, x1, y1),
            "outer_bus": outer_bus,
            "centre_bus": centre_bus,
            "gate": (bar_x0, bar_x1, cy),
            "nets": nets,
        }

    def bus_stubs(self, device, xs, bus_x0, bus_x1):
        """Draw the outer and centre met2 buses and a met3 stub on each."""
        outer, centre, _ = device["nets"]
        for bus, net, x in ((device["outer_bus"], outer, xs[0]), (device["centre_bus"], centre, xs[1])):
            self.rect("met2", bus_x0, bus[0], bus_x1, bus[1])
            y = (bus[0] + bus[1]) / 2
            self.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            self.rect("met3", x - STUB_W / 2, y - 0.2, x + STUB_W / 2, y + 0.2)
            self.stubs.append((x, y, net))

    def mos_pins(self, device, xs, bus_x0, bus_x1):
        """Draw the two met2 buses from bus_x0 to bus_x1 and raise a stub from
        each bus and from the gate at the x positions given."""
        gate, x_gate = device["nets"][2], xs[2]
        self.bus_stubs(device, xs, bus_x0, bus_x1)
        bar_x0, bar_x1, cy = device["gate"]
        xg = min(max(x_gate, bar_x0 + 0.16), bar_x1 - 0.16)
        self.via1(xg, cy)
        if abs(x_gate - xg) > 1e-6:
            self.rect("met2", min(xg, x_gate) - 0.16, cy - 0.16, max(xg, x_gate) + 0.16, cy + 0.16)
        self.via2(x_gate, cy)
        self.stubs.append((x_gate, cy, gate))

    # ------------------------------------------------------------------------
    # Tap ring around a clear box
    # ------------------------------------------------------------------------

    def ring(self, x0, y0, x1, y1, kind, width=0.41):
        implant = "psdm" if kind == "p" else "nsdm"
        outer = (x0 - width, y0 - width, x1 + width, y1 + width)
        sides = [
            (outer[0], outer[1], outer[2], y0),
            (outer[0], y1, outer[2], outer[3]),
            (outer[0], y0, x0, y1),
            (x1, y0, outer[2], y1),
        ]
        for sx0, sy0, sx1, sy1 in sides:
            self.rect("tap", sx0, sy0, sx1, sy1)
        self.rect(implant, outer[0] - 0.125, outer[1] - 0.125, outer[2] + 0.125, y0 + 0.125 - 0.0)
        self.rect(implant, outer[0] - 0.125, y1 - 0.125, outer[2] + 0.125, outer[3] + 0.125)
        self.rect(implant, outer[0] - 0.125, y0, x0 + 0.125, y1)
        self.rect(implant, x1 - 0.125, y0, outer[2] + 0.125, y1)
        half = width / 2
        centre = (x0 - half, y0 - half, x1 + half, y1 + half)
        # contacts along each side, clear of the corners
        self.cuts("licon", centre[0] + 0.3, centre[1] - 0.085, centre[2] - 0.3, centre[1] + 0.085, 0.17, 0.17)
        self.cuts("licon", centre[0] + 0.3, centre[3] - 0.085, centre[2] - 0.3, centre[3] + 0.085, 0.17, 0.17)
        self.cuts("licon", centre[0] - 0.085, centre[1] + 0.3, centre[0] + 0.085, centre[3] - 0.3, 0.17, 0.17)
        self.cuts("licon", centre[2] - 0.085, centre[1] + 0.3, centre[2] + 0.085, centre[3] - 0.3, 0.17, 0.17)
        for layer, w in (("li", 0.17), ("met1", width)):
            hw = w / 2
            self.rect(layer, centre[0] - hw, centre[1] - hw, centre[2] + hw, centre[1] + hw)
            self.rect(layer, centre[0] - hw, centre[3] - hw, centre[2] + hw, centre[3] + hw)
            self.rect(layer, centre[0] - hw, centre[1] - hw, centre[0] + hw, centre[3] + hw)
            self.rect(layer, centre[2] - hw, centre[1] - hw, centre[2] + hw, centre[3] + hw)
        self.cuts("mcon", centre[0] + 0.3, centre[1] - 0.085, centre[2] - 0.3, centre[1] + 0.085, 0.17, 0.19)
        self.cuts("mcon", centre[0] + 0.3, centre[3] - 0.085, centre[2] - 0.3, centre[3] + 0.085, 0.17, 0.19)
        self.cuts("mcon", centre[0] - 0.085, centre[1] + 0.3, centre[0] + 0.085, centre[3] - 0.3, 0.17, 0.19)
        self.cuts("mcon", centre[2] - 0.085, centre[1] + 0.3, centre[2] + 0.085, centre[3] - 0.3, 0.17, 0.19)
        return outer, centre

    def ring_pin(self, x, y, net):
        """A stub from a ring's top side."""
        self.via1(x, y)
        self.via2(x, y)
        self.stubs.append((x, y, net))

    # ------------------------------------------------------------------------
    # Feed resistor, serpentine of res_xhigh_po 0.35 um
    # ------------------------------------------------------------------------

    def resistor(self, x0, y0, legs, leg, nets):
        """Serpentine with both heads at the bottom; (x0, y0) is the lower
        left corner of the first leg's body."""
        w, space = 0.35, 0.4
        pitch = w + space
        head = 2.08
        for i in range(legs):
            lx = x0 + i * pitch
            self.rect("poly", lx, y0, lx + w, y0 + leg)
            if i < legs - 1:
                turn_y = y0 + leg if i % 2 == 0 else y0 - w
                self.rect("poly", lx, turn_y, lx + pitch + w, turn_y + w)
        x_last = x0 + (legs - 1) * pitch
        top = y0 + leg + w
        self.rect("polyres", x0, y0, x_last + w, top)
        for i in range(1, legs - 1, 2):
            lx = x0 + i * pitch
            self.rect("polyres", lx, y0 - w, lx + pitch + w, y0)
        pins = []
        for lx, net in ((x0, nets[0]), (x_last, nets[1])):
            self.rect("poly", lx, y0 - head, lx + w, y0)
            self.rect("licon", lx + 0.08, y0 - 2.0, lx + 0.27, y0)
            self.rect("li", lx, y0 - 2.08, lx + w, y0 + 0.0)
            self.cuts("mcon", lx + 0.09, y0 - 2.0, lx + 0.26, y0 - 0.05, 0.17, 0.19)
            self.rect("met1", lx + 0.015, y0 - 2.05, lx + 0.335, y0 - 0.03)
            pins.append((lx + w / 2, y0 - 1.0, net))
        self.rect("psdm", x0 - 0.11, y0 - head - 0.11, x_last + w + 0.11, top + 0.11)
        self.rect("npc", x0 - 0.095, y0 - head - 0.095, x_last + w + 0.095, top + 0.095)
        self.rect("urpm", x0 - 0.46, y0 - head - 0.2, x_last + w + 0.46, top + 0.2)
        # heads: met1 to met2 to met3 stub
        for px, py, net in pins:
            self.rect("via1", px - 0.075, py - 0.075, px + 0.075, py + 0.075)
            self.rect("met2", px - 0.2, py - 0.4, px + 0.2, py + 0.4)
            self.rect("via2", px - 0.1, py - 0.1, px + 0.1, py + 0.1)
            self.rect("met3", px - STUB_W / 2, py - 0.2, px + STUB_W / 2, py + 0.2)
            self.stubs.append((px, py, net))
        return (x0 - 0.46, y0 - head - 0.2, x_last + w + 0.46, top + 0.2)

    # ------------------------------------------------------------------------
    # MIM capacitor, capm on met3, top plate to met4
    # ------------------------------------------------------------------------

    def mim(self, x0, y0, side, top_net, bottom_net, top_stub_x=None, bottom_stub_x=None):
        x1, y1 = x0 + side, y0 + side
        self.rect("capm", x0, y0, x1, y1)
        self.rect("met3", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
        self.cuts("via3", x0 + 0.3, y0 + 0.3, x1 - 0.3, y1 - 0.3, 0.2, 0.2)
        self.rect("met4", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)
        if bottom_stub_x is not None:
            self.rect("met3", bottom_stub_x - STUB_W / 2, y0 - 0.2, bottom_stub_x + STUB_W / 2, y0)
            self.stubs.append((bottom_stub_x, y0 - 0.2, bottom_net))
        if top_stub_x is not None:
            # met4 tongue down, past the bottom plate, then via3 to the stub
            ty = y0 - 2.0
            self.rect("met4", top_stub_x - 0.25, ty - 0.2, top_stub_x + 0.25, y0 + 0.1)
            self.via3(top_stub_x, ty)
            self.stubs.append((top_stub_x, ty, top_net))
        return (x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)

    # ------------------------------------------------------------------------
    # Channel: one met2 track per net, met3 stubs to every pin
    # ------------------------------------------------------------------------

    def route(self, y_low, y_high):
        nets = {}
        for x, y, net in self.stubs:
            nets.setdefault(net, []).append((x, y))
        xs = sorted(x for x, _, _ in self.stubs)
        for a, b in zip(xs, xs[1:]):
            if b - a < PITCH_X - 1e-6:
                raise SystemExit(f"error: stubs at x = {a} and {b} are closer than {PITCH_X} um")
        tracks = []   # (y, [(x0, x1)])
        placed = {}
        for net, pins in sorted(nets.items(), key=lambda item: min(p[0] for p in item[1])):
            span = (min(p[0] for p in pins) - 0.2, max(p[0] for p in pins) + 0.2)
            for ty, used in tracks:
                if all(span[0] > u1 + 0.4 or span[1] < u0 - 0.4 for u0, u1 in used):
                    used.append(span)
                    placed[net] = ty
                    break
            else:
                ty = y_low + len(tracks) * TRACK
                if ty > y_high:
                    raise SystemExit("error: the channel is full")
                tracks.append((ty, [span]))
                placed[net] = ty
        for net, pins in nets.items():
            ty = placed[net]
            xs_net = [p[0] for p in pins]
            self.rect("met2", min(xs_net) - 0.2, ty - 0.2, max(xs_net) + 0.2, ty + 0.2)
            for x, y in pins:
                self.rect("via2", x - 0.1, ty - 0.1, x + 0.1, ty + 0.1)
                self.rect("met3", x - STUB_W / 2, min(y, ty) - 0.2, x + STUB_W / 2, max(y, ty) + 0.2)
        return placed


# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

STAGE_PITCH = 60.0
DEVICE_Y    = 1.0
CHANNEL_Y   = 7.0
RES_Y       = 17.5
HOLD_Y      = 62.0
PUMP_Y      = 84.0
VSS_BUS     = (-1.6, -1.0)


def stage(drawing, k):
    x = (k - 1) * STAGE_PITCH
    node_in = "VSS" if k == 1 else f"out_{k - 1}"
    node_out = "VOUT" if k == STAGES else f"out_{k}"
    pump, ngate, pgate = f"pump_{k}", f"ngate_{k}", f"pgate_{k}"

    # rectifying NMOS and its threshold generator in one substrate ring
    clamp = drawing.mos(x + 2.0, DEVICE_Y, "n", RECT_FINGERS, RECT_WF, (node_in, pump, ngate))
    nref = drawing.mos(x + 5.7, DEVICE_Y, "n", 1, REF_WF, (node_in, ngate, ngate))
    drawing.mos_pins(clamp, (x + 2.3, x + 3.4, x + 4.5), clamp["box"][0] - 0.1, clamp["box"][2] + 0.1)
    diode(drawing, nref, (x + 5.8, x + 6.8), x + 5.6, x + 7.0)
    top = DEVICE_Y + RECT_WF + 0.85
    outer, _ = drawing.ring(clamp["box"][0] - 0.27, DEVICE_Y - 0.27, nref["box"][2] + 0.27, top, "p")
    drawing.rect("met1", x + 3.0, VSS_BUS[0], x + 4.0, outer[1] + 0.2)

    # rectifying PMOS and its threshold generator, well tied to the stage output
    peak = drawing.mos(x + 10.0, DEVICE_Y, "p", RECT_FINGERS, RECT_WF, (node_out, pump, pgate))
    pref = drawing.mos(x + 13.7, DEVICE_Y, "p", 1, REF_WF, (node_out, pgate, pgate))
    drawing.mos_pins(peak, (x + 10.3, x + 11.4, x + 12.5), peak["box"][0] - 0.1, peak["box"][2] + 0.1)
    diode(drawing, pref, (x + 13.75, x + 14.75), x + 13.55, x + 14.95)
    clear = (peak["box"][0] - 0.27, DEVICE_Y - 0.27, x + 15.6, top)
    well_tap, well_tap_centre = drawing.ring(*clear, "n")
    drawing.ring_pin(x + 15.8, well_tap_centre[3], node_out)
    well = (well_tap[0] - 0.18, well_tap[1] - 0.18, well_tap[2] + 0.18, well_tap[3] + 0.18)
    drawing.rect("nwell", *well)
    outer, _ = drawing.ring(well[0] - 0.3, well[1] - 0.3, well[2] + 0.3, well[3] + 0.3, "p")
    drawing.rect("met1", x + 11.0, VSS_BUS[0], x + 12.0, outer[1] + 0.2)

    # substrate bus to the channel
    drawing.via1(x + 17.5, sum(VSS_BUS) / 2)
    drawing.via2(x + 17.5, sum(VSS_BUS) / 2)
    drawing.stubs.append((x + 17.5, sum(VSS_BUS) / 2, "VSS"))

    # feed resistors
    drawing.resistor(x + 22.0, RES_Y, FEED_LEGS, FEED_LEG, (ngate, node_out))
    drawing.resistor(x + 41.5, RES_Y, FEED_LEGS, FEED_LEG, (node_in, pgate))

    # hold, gate hold and pump capacitors
    drawing.mim(x + 1.0, HOLD_Y, HOLD_SIDE, node_out, "VSS", top_stub_x=x + 20.0, bottom_stub_x=x + 18.8)
    drawing.mim(x + 26.0, HOLD_Y, GATE_HOLD, ngate, node_in, top_stub_x=x + 28.5, bottom_stub_x=x + 27.0)
    drawing.mim(x + 34.0, HOLD_Y, GATE_HOLD, pgate, node_out, top_stub_x=x + 36.0, bottom_stub_x=x + 34.5)
    drawing.mim(x + 16.0, PUMP_Y, PUMP_SIDE, "RF", pump, bottom_stub_x=x + 23.5)
    return x + 23.5


def diode(drawing, device, xs, bus_x0, bus_x1):
    """Buses and stubs of a diode-connected MOS: the gate joins the centre bus."""
    drawing.bus_stubs(device, xs, bus_x0, bus_x1)
    bar_x0, bar_x1, cy = device["gate"]
    xg = (bar_x0 + bar_x1) / 2
    drawing.via1(xg, cy)
    drawing.rect("met2", xg - 0.16, device["centre_bus"][0], xg + 0.16, cy)


def build(path):
    drawing = Drawing("multiplier")
    pump_x = [stage(drawing, k) for k in range(1, STAGES + 1)]
    width = STAGES * STAGE_PITCH

    # substrate bus under the three stages
    drawing.rect("met1", 0.5, VSS_BUS[0], width - 1.0, VSS_BUS[1])
    drawing.label("met1", 1.0, sum(VSS_BUS) / 2, "VSS")

    tracks = drawing.route(CHANNEL_Y, RES_Y - 3.5)
    for net, y in tracks.items():
        xs = [sx for sx, _, n in drawing.stubs if n == net]
        drawing.label("met2", min(xs), y, net)

    # RF on the top metal over the pump capacitors
    rf_y = PUMP_Y + PUMP_SIDE / 2
    drawing.rect("met5", 0.5, rf_y - 1.0, pump_x[-1] + 4.0, rf_y + 1.0)
    for px in pump_x:
        drawing.rect("via4", px - 0.4, rf_y - 0.4, px + 0.4, rf_y + 0.4)
    drawing.label("met5", 1.5, rf_y, "RF")

    library = gdstk.Library("multiplier", unit=1e-6, precision=1e-9)
    library.add(drawing.cell)
    library.write_gds(path)
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    print(f"multiplier: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    build(sys.argv[1])
