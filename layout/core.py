import math
import os
import sys

import pya

# device sizes as in cells/bosc_sampler.spice and cells/bosc_vco.spice: (type, w, l, ng) in um,
# the rppd and the cap_cmim as (w, l)
SAMPLER = {
    "xp1": ("p", 2, 0.5, 1),
    "xn1": ("n", 32, 0.6, 4),
    "xp2": ("p", 8, 0.5, 2),
    "xn2": ("n", 4, 0.6, 2),
    "xsw": ("p", 52, 0.5, 4),
    "xdm": ("p", 7.5, 0.5, 1),
}
HOLD_CAP = (8.16, 8.16)
VCO = {
    "xvi": ("n", 16, 2, 4),
    "xrd": (2, 140),
    "xf1": ("p", 4.3, 4, 1),
    "xf2": ("p", 4.3, 4, 1),
    "xf3": ("p", 4.3, 4, 1),
    "xpd": ("p", 8, 2, 1),
    "xph1": ("p", 8, 2, 1),
    "xph2": ("p", 8, 2, 1),
    "xph3": ("p", 8, 2, 1),
    "xph4": ("p", 8, 2, 1),
    "xph5": ("p", 8, 2, 1),
    "xpi": ("p", 8, 0.6, 1),  # xpi1 to xpi5
    "xni": ("n", 4, 0.6, 1),  # xni1 to xni5
    "xrp": ("p", 1, 0.5, 1),
    "xrn": ("n", 0.5, 0.6, 1),
    "xstop": ("n", 1, 0.6, 1),
    "xstop3": ("n", 1, 0.6, 1),
    "xstop5": ("n", 1, 0.6, 1),
    "xpbh1": ("p", 8, 2, 1),
    "xpbh2": ("p", 8, 2, 1),
    "xdb": (20, 20),
    "xsw": ("p", 4, 0.5, 1),
    "xsl": ("n", 1, 0.6, 1),
    "xsd": ("n", 1, 1, 1),
    "xpb": ("p", 2, 0.5, 1),
    "xnb": ("n", 3, 0.6, 1),
    "xpo": ("p", 4, 0.5, 2),
    "xno": ("n", 2, 0.6, 1),
}

OUT = os.environ.get("CORE_GDS", "build/gds/bosc_core.gds")

layout = pya.Layout()
layout.dbu = 0.001
GRID = 0.005

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "tgo": (44, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0),
    "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
    "tv1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = ["v1", "v2", "v3", "v4", "tv1"]
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
pin = {name: layout.layer(LAYERS[name][0], 2) for name in METALS}


def fail(text):
    # klayout -r exits 0 on a SystemExit with a message, so the code is given explicitly
    print(text, file=sys.stderr)
    sys.exit(1)


def snap(value):
    return round(value / GRID) * GRID


def box(cell, name, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    cell.shapes(layer[name]).insert(pya.DBox(x1, y1, x2, y2))


def wire(cell, name, x1, y1, x2, y2, width=0.29):
    half = width / 2
    box(cell, name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via(cell, x, y, bottom, top, along="y"):
    # stacked cuts; pads 0.29 um wide and long enough for the minimum metal area
    dx, dy = {"y": (0.145, 0.26), "x": (0.26, 0.145), "none": (0.145, 0.145)}[along]
    for index in range(METALS.index(bottom), METALS.index(top)):
        cut = CUTS[index]
        if cut == "tv1":
            box(cell, "tv1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
            box(cell, "m5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
            box(cell, "tm1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)
        else:
            box(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            box(cell, METALS[index], x - dx, y - dy, x + dx, y + dy)
            box(cell, METALS[index + 1], x - dx, y - dy, x + dx, y + dy)


def contacts(cell, x1, y1, x2, y2):
    # one row or column of contacts along the long side of a box, 0.07 inside it
    along_x = (x2 - x1) >= (y2 - y1)
    length = (x2 - x1) if along_x else (y2 - y1)
    count = max(1, int((length - 0.14 - 0.16) / 0.36) + 1)
    start = ((x1 + x2) if along_x else (y1 + y2)) / 2 - (count - 1) * 0.18
    middle = (y1 + y2) / 2 if along_x else (x1 + x2) / 2
    for index in range(count):
        centre = start + index * 0.36
        x, y = (centre, middle) if along_x else (middle, centre)
        box(cell, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def tap(cell, kind, x1, y1, x2, y2):
    # substrate (p) or well (n) tie with its metal1 strip
    box(cell, "activ", x1, y1, x2, y2)
    box(cell, "m1", x1, y1, x2, y2)
    contacts(cell, x1, y1, x2, y2)
    if kind == "p":
        box(cell, "psd", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    else:
        box(cell, "nwell", x1 - 0.62, y1 - 0.62, x2 + 0.62, y2 + 0.62)


def label(cell, name, x, y, text):
    box(cell, name, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    cell.shapes(pin[name]).insert(pya.DBox(snap(x) - 0.1, snap(y) - 0.1, snap(x) + 0.1, snap(y) + 0.1))
    cell.shapes(pin[name]).insert(pya.DText(text, pya.DTrans(snap(x), snap(y))))


class Mos:
    """A kit MOS placed with its active's lower left corner at (x, y)."""

    def __init__(self, cell, size, x, y):
        kind, w, l, ng = size
        self.cell, self.kind, self.w, self.l, self.ng = cell, kind, w, l, ng
        self.x, self.y = snap(x), snap(y)
        self.pitch = l + 0.38
        self.finger = w / ng
        self.width = ng * self.pitch + 0.3
        self.top = self.y + self.finger
        self.right = self.x + self.width
        device = layout.create_cell("pmosHV" if kind == "p" else "nmosHV", "SG13_dev",
                                    {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng})
        cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(self.x, self.y)))

    def strip(self, index):
        return self.x + 0.15 + index * self.pitch

    def gate(self, index):
        left = self.x + 0.34 + index * self.pitch
        return left, left + self.l

    def gate_bar(self, side, at=None):
        """Join the gates by a poly bar on one side; return the contact's centre."""
        left, right = self.gate(0)[0], self.gate(self.ng - 1)[1]
        if side == "top":
            y1, y2 = self.top + 0.1, self.top + 0.54
        else:
            y1, y2 = self.y - 0.54, self.y - 0.1
        box(self.cell, "poly", left, y1, right, y2)
        x = snap(sum(self.gate(0)) / 2 if at is None else at)
        y = snap((y1 + y2) / 2 + (0.04 if side == "top" else -0.04))
        box(self.cell, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        box(self.cell, "m1", x - 0.22, y - 0.145, x + 0.22, y + 0.145)
        return x, y

    def extend(self, index, y, width=0.16):
        """Run a source or drain strip in metal1 to height y."""
        x = self.strip(index)
        box(self.cell, "m1", x - width / 2, min(y, self.y), x + width / 2, max(y, self.top))

    def tap_via(self, index, y, top="m2", along="y"):
        x = self.strip(index)
        via(self.cell, x, y, "m1", top, along)
        return x, y


def sampler():
    """Switch, dummy, their drivers and the hold capacitor of one channel, axis to the right."""
    cell = layout.create_cell("sampler")
    rail_vss, rail_vddq = -1.1, -2.0

    # driver inverters, gates joined on top
    n1 = Mos(cell, SAMPLER["xn1"], 0, 0)
    p1 = Mos(cell, SAMPLER["xp1"], n1.right + 1.3, 0)
    p2 = Mos(cell, SAMPLER["xp2"], p1.right + 0.8, 0)
    n2 = Mos(cell, SAMPLER["xn2"], p2.right + 1.3, 0)
    # substrate ties stop 0.62 um short of the pmos well
    tap(cell, "p", n1.x - 0.3, -1.3, n1.right, -0.9)
    tap(cell, "p", n2.x, -1.3, n2.right + 0.3, -0.9)
    for device in (n1, n2):
        for index in range(0, device.ng + 1, 2):
            device.extend(index, -0.9)
        via(cell, device.strip(0), rail_vss, "m1", "m2")
    tap(cell, "n", p1.x, -1.3, p2.right, -0.9)
    box(cell, "nwell", p1.x - 0.62, -1.3, p2.right + 0.62, p2.top + 0.62)
    for device in (p1, p2):
        for index in range(0, device.ng + 1, 2):
            device.extend(index, -0.9)
    box(cell, "m1", p1.right + 0.1, -2.0, p1.right + 0.4, -1.0)
    via(cell, p1.right + 0.25, rail_vddq, "m1", "m2")

    # switch with its hold-side drains inside; the well tie on top is joined to in by the core
    sw = Mos(cell, SAMPLER["xsw"], 0, n1.top + 2.0)
    tap(cell, "n", sw.x, sw.top + 0.6, sw.right, sw.top + 1.0)
    in_y = sw.top + 0.25
    for index in range(0, sw.ng + 1, 2):
        sw.extend(index, in_y)
        sw.tap_via(index, in_y, along="none")
    wire(cell, "m2", sw.strip(0), in_y, sw.strip(sw.ng), in_y)
    via(cell, sw.strip(0), sw.top + 0.8, "m1", "m2", "x")
    hold_y = sw.y + 0.5 * sw.finger

    # dummy in its own well tied to hold; its gate pad sits over the dgate trunk
    trunk_gate = p1.right + 0.25
    trunk_dgate = trunk_gate + 0.56
    dm = Mos(cell, SAMPLER["xdm"], trunk_dgate - 0.34 - SAMPLER["xdm"][2] / 2, sw.y)
    if dm.x - 0.62 < sw.right + 0.62 + 1.8:
        fail("sampler: dummy well too close to the switch well")
    tap(cell, "n", dm.x, dm.top + 0.6, dm.right, dm.top + 1.0)
    for index in range(dm.ng + 1):
        dm.extend(index, dm.top + 0.6)

    # samp to the first inverter
    samp = n1.gate_bar("top")
    pad = p1.gate_bar("top")
    via(cell, *samp, "m1", "m2")
    via(cell, *pad, "m1", "m2")
    wire(cell, "m2", n1.x - 1.0, samp[1], pad[0], samp[1])
    wire(cell, "m2", pad[0], pad[1], pad[0], samp[1])

    # gate: first inverter's drains to the second inverter and the switch
    for device in (n1, p1):
        for index in range(1, device.ng + 1, 2):
            device.tap_via(index, 1.0, along="x")
    wire(cell, "m2", n1.strip(1), 1.0, trunk_gate, 1.0)
    pads = [p2.gate_bar("top"), n2.gate_bar("top")]
    for x, y in pads:
        via(cell, x, y, "m1", "m2")
        via(cell, trunk_gate, y, "m2", "m3")
        wire(cell, "m2", trunk_gate, y, x, y)
    switch_pad = sw.gate_bar("bottom", at=sum(sw.gate(sw.ng - 1)) / 2)
    via(cell, *switch_pad, "m1", "m2")
    via(cell, trunk_gate, 1.0, "m2", "m3", "none")
    via(cell, trunk_gate, switch_pad[1], "m2", "m3")
    wire(cell, "m2", switch_pad[0], switch_pad[1], trunk_gate, switch_pad[1])
    wire(cell, "m3", trunk_gate, 1.0, trunk_gate, switch_pad[1])

    # dgate: second inverter's drains to the dummy
    for device in (p2, n2):
        device.tap_via(1, 1.0, along="x")
    wire(cell, "m2", trunk_dgate, 1.0, n2.strip(1), 1.0)
    dummy_pad = dm.gate_bar("bottom")
    via(cell, *dummy_pad, "m1", "m3")
    via(cell, trunk_dgate, 1.0, "m2", "m3", "none")
    wire(cell, "m3", trunk_dgate, 1.0, trunk_dgate, dummy_pad[1])

    # hold: inner drains, dummy and capacitor top plate
    for index in range(1, sw.ng + 1, 2):
        sw.tap_via(index, hold_y)
    dm.tap_via(0, hold_y)
    island = dm.right + 0.62 + 0.9
    cap_x, cap_y = island + 1.6, hold_y - HOLD_CAP[1] / 2
    wire(cell, "m2", sw.strip(1), hold_y, island, hold_y)
    via(cell, island, hold_y, "m2", "tm1")
    cap = layout.create_cell("cmim", "SG13_dev", {"w": f"{HOLD_CAP[0]:g}u", "l": f"{HOLD_CAP[1]:g}u"})
    cell.insert(pya.DCellInstArray(cap.cell_index(), pya.DTrans(snap(cap_x), snap(cap_y))))
    box(cell, "tm1", island, hold_y - 0.82, cap_x + 1.0, hold_y + 0.82)

    # bottom plate down to the vss rail
    drop = cap_x + HOLD_CAP[0] / 2
    wire(cell, "m5", drop, rail_vss, drop, cap_y - 0.3, width=1.0)
    via(cell, drop, rail_vss, "m2", "m5")
    right = cap_x + HOLD_CAP[0] + 0.6
    wire(cell, "m2", n1.x - 1.0, rail_vss, right, rail_vss)
    wire(cell, "m2", n1.x - 1.0, rail_vddq, right, rail_vddq)

    ports = {"in": (sw.strip(0), in_y), "well": (sw.strip(0), sw.top + 0.8), "samp": (n1.x - 1.0, samp[1]),
             "hold": (island, hold_y), "vss": (n1.x - 1.0, rail_vss), "vddq": (n1.x - 1.0, rail_vddq),
             "plate": (snap(cap_y) - 0.6, snap(cap_y) + HOLD_CAP[1] + 0.6)}
    return cell, ports, right


COLUMN = 2.6
GAP = 1.6
TRACK_A, TRACK_B = -0.45, -1.1


def ring(clear):
    """Run inverter, stop switches, five stages, output buffer, its supply and the stopped load in one
    well and guard ring.

    Columns run from the run inverter (column 0, next to the core axis) to the output buffer, with
    the buffer's two supply devices beyond it. Every inverter's pmos sits above the gap and its nmos
    below, drains on one metal1 strip across the gap, where each stage's gate contact meets the
    previous output on metal2. The stop switches sit under stages 1, 3 and 5, xsw over the output
    inverter and the stopped load under the supply devices. The buffer's cap sits outside the guard
    ring, and the wires to the array leave in metal3 beyond it, no nearer the axis than clear.
    """
    cell = layout.create_cell("ring")
    columns = [("xrp", "xrn")] + [("xpi", "xni")] * 5 + [("xpb", "xnb"), ("xpo", "xno")]
    pmos, nmos, pads = [], [], []
    for column, (p_name, n_name) in enumerate(columns):
        p = Mos(cell, VCO[p_name], column * COLUMN, 0)
        kind, w, l, ng = VCO[n_name]
        n = Mos(cell, VCO[n_name], p.x if column == 0 else p.x + p.pitch - (l + 0.38), -GAP - w / ng)
        pmos.append(p)
        nmos.append(n)

        # gate link across the gap, bars where a device has more than one gate
        left = min(p.gate(0)[0], n.gate(0)[0])
        right = max(p.gate(0)[1], n.gate(0)[1])
        box(cell, "poly", left, n.top + 0.1, right, p.y - 0.1)
        if p.ng > 1:
            box(cell, "poly", p.gate(0)[0], p.y - 0.36, p.gate(p.ng - 1)[1], p.y - 0.1)
        out = 0 if column == 0 else 1
        x = snap(p.strip(0) + 0.41 if column == 0 else left + 0.23)
        y = TRACK_B if column == 1 else TRACK_A
        box(cell, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        via(cell, x, y, "m1", "m2")
        pads.append((x, y))
        box(cell, "m1", p.strip(out) - 0.08, n.top, p.strip(out) + 0.08, p.y)

    # buffer supply devices beyond the output inverter
    headers = []
    x = pmos[-1].right + 0.8
    for name in ("xpbh1", "xpbh2"):
        headers.append(Mos(cell, VCO[name], x, 0))
        x = headers[-1].right + 0.8
    x_end = headers[-1].right
    ps_top = max(device.top for device in pmos + headers)

    # stop switches under stages 1, 3 and 5, drains on the stage drains, gates on run_b below
    rp, rn = pmos[0], nmos[0]
    stops, gates = [], []
    for name, column in (("xstop", 1), ("xstop3", 3), ("xstop5", 5)):
        stage = nmos[column]
        if VCO[name][2] != stage.l:
            fail(f"layout: {name} and the stage over it differ in length")
        stop = Mos(cell, VCO[name], stage.x, stage.y - 0.9 - VCO[name][1])
        stop.extend(1, stage.y)
        stops.append(stop)
        gates.append(stop.gate_bar("bottom"))
    run_b_y = min(y for x, y in gates)
    for x, y in gates:
        via(cell, x, y, "m1", "m2", "none")
        wire(cell, "m2", x, y, x, run_b_y)
    rn.extend(0, run_b_y)
    via(cell, rn.strip(0), run_b_y, "m1", "m2", "none")

    # stopped load under the buffer supply: xsl from vp to nl, xsd a diode from nl to vss
    drop = snap(headers[0].x - 0.4)
    load = Mos(cell, VCO["xsl"], drop - 0.15, -GAP - VCO["xsl"][1] / VCO["xsl"][3])
    diode = Mos(cell, VCO["xsd"], load.right + 0.7, -GAP - VCO["xsd"][1] / VCO["xsd"][3])
    nl_x, nl_y = diode.gate_bar("top")
    for device, index in ((load, 0), (load, 1), (diode, 0)):
        device.extend(index, nl_y)
    wire(cell, "m1", load.strip(1), nl_y, nl_x, nl_y)
    via(cell, drop, nl_y, "m1", "m3")
    x, y = load.gate_bar("bottom")
    via(cell, x, y, "m1", "m2", "none")
    wire(cell, "m2", x, y, x, run_b_y)
    wire(cell, "m2", rn.strip(0), run_b_y, x, run_b_y)
    ns_y = min(device.y for device in nmos + stops)

    # ring and buffer wiring on the two tracks
    for column in range(1, 7):
        x = nmos[column].strip(1)
        via(cell, x, TRACK_A, "m1", "m2", "none")
        wire(cell, "m2", x, TRACK_A, pads[column + 1][0], TRACK_A)
    n5 = nmos[5].strip(1)
    via(cell, n5, TRACK_B, "m1", "m3")
    via(cell, pads[1][0], TRACK_B, "m2", "m3", "none")
    wire(cell, "m3", n5, TRACK_B, pads[1][0], TRACK_B)

    # well tie on top, substrate guard ring around
    vpb_y = max(device.top for device in pmos[6:]) + 1.0
    vp_y = ps_top + 0.6
    tie_y = vp_y + 0.6
    tap(cell, "n", 0, tie_y, x_end, tie_y + 0.4)
    box(cell, "nwell", -0.62, pmos[0].y - 0.62, x_end + 0.62, tie_y + 1.02)
    guard_bottom = ns_y - 1.2
    guard_top = tie_y + 1.7
    tap(cell, "p", -1.64, guard_bottom, x_end + 1.7, guard_bottom + 0.4)
    tap(cell, "p", -1.64, guard_top, x_end + 1.7, guard_top + 0.4)
    tap(cell, "p", -1.64, guard_bottom + 0.4, -1.24, guard_top)
    tap(cell, "p", x_end + 1.3, guard_bottom + 0.4, x_end + 1.7, guard_top)
    box(cell, "psd", pmos[0].x - 0.18, pmos[0].y - 0.4, x_end + 0.18, ps_top + 0.4)
    for device, index in [(rp, 1)] + [(header, 0) for header in headers]:
        device.extend(index, tie_y)
    sources_down = [(rn, 1), (diode, 1)] + [(device, 0) for device in nmos[1:] + stops]
    for device, index in sources_down:
        device.extend(index, guard_bottom + 0.4)

    # buffer cap beside the guard ring, its bottom plate on the vss rail
    width, length = VCO["xdb"]
    cap_x = x_end + 2.9
    cap_y = guard_bottom - 1.4 + 0.6
    cap = layout.create_cell("cmim", "SG13_dev", {"w": f"{width:g}u", "l": f"{length:g}u"})
    cell.insert(pya.DCellInstArray(cap.cell_index(), pya.DTrans(snap(cap_x), snap(cap_y))))
    plate_right = snap(cap_x) + width + 0.6

    # wires to the array beyond the cap
    outer = max(plate_right + 1.0, clear)
    vp_x, itrim_x, vddq_x, vss_x = outer, outer + 0.6, outer + 1.6, outer + 3.0

    # supply rails
    vddq_y, vss_y = tie_y + 0.2, guard_bottom + 0.2
    wire(cell, "m2", 0, vddq_y, vddq_x + 0.5, vddq_y)
    wire(cell, "m2", -1.64, vss_y, vss_x + 0.5, vss_y)
    x = 0.5
    while x < x_end:
        via(cell, x, vddq_y, "m1", "m2", "x")
        via(cell, x, vss_y, "m1", "m2", "x")
        x += 4.0
    x = cap_x + 2.0
    while x < plate_right - 1.0:
        via(cell, x, vss_y, "m2", "m5")
        x += 4.0

    # vp: ring pmos sources
    for device in pmos[1:6]:
        device.extend(0, vp_y)
        via(cell, device.strip(0), vp_y, "m1", "m2", "x")
    wire(cell, "m2", pmos[1].strip(0), vp_y, vp_x, vp_y)
    via(cell, vp_x, vp_y, "m2", "m3", "none")

    # vpb: buffer pmos sources, supply drains and the cap's top plate
    for device, index in [(pmos[6], 0), (pmos[7], 0), (pmos[7], 2)]:
        device.extend(index, vpb_y)
        via(cell, device.strip(index), vpb_y, "m1", "m2", "none")
    for header in headers:
        header.tap_via(1, vpb_y, along="none")
    top_plate = x_end + 0.9
    wire(cell, "m2", pmos[6].strip(0), vpb_y, top_plate, vpb_y)
    via(cell, top_plate, vpb_y, "m2", "tm1")
    box(cell, "tm1", top_plate - 0.82, vpb_y - 0.82, cap_x + 1.0, vpb_y + 0.82)

    # xsw over the output inverter, source up to vp, drain down to vpb; vp on down to xsl
    kind, w, l, ng = VCO["xsw"]
    switch = Mos(cell, VCO["xsw"], headers[0].x - 0.8 - (ng * (l + 0.38) + 0.3), vpb_y + 0.6)
    if switch.top > vp_y - 1.0:
        fail("layout: xsw reaches the vp bus")
    switch.extend(0, vp_y)
    via(cell, switch.strip(0), vp_y, "m1", "m2", "x")
    switch.extend(1, vpb_y)
    via(cell, switch.strip(1), vpb_y, "m1", "m2", "none")
    wire(cell, "m3", drop, vp_y, drop, nl_y)
    via(cell, drop, vp_y, "m2", "m3", "none")

    # itrim: supply device gates below them, out under the cap
    gates = [header.gate_bar("bottom") for header in headers]
    for x, y in gates:
        via(cell, x, y, "m1", "m2", "x")
    itrim_y = gates[0][1]
    wire(cell, "m2", gates[0][0], itrim_y, itrim_x, itrim_y)
    via(cell, itrim_x, itrim_y, "m2", "m3", "none")

    # run from below, on to the gate of xsw over the vddq rail; osc down to the same level
    run = pads[0]
    via(cell, run[0], run[1], "m2", "m3", "none")
    wire(cell, "m3", run[0], vddq_y, run[0], guard_bottom - 1.0)
    # the contact sits off the gate's centre to keep clear of the source strip that rises past it
    x, y = switch.gate_bar("top", at=switch.gate(0)[1] - 0.2)
    via(cell, x, y, "m1", "m2", "none")
    via(cell, x, y, "m2", "m3")
    wire(cell, "m3", x, y, x, vddq_y)
    wire(cell, "m3", run[0], vddq_y, x, vddq_y)
    osc = nmos[7].strip(1)
    via(cell, osc, TRACK_A, "m1", "m3")
    wire(cell, "m3", osc, TRACK_A, osc, guard_bottom - 1.0)
    via(cell, osc, guard_bottom - 1.0, "m2", "m3", "x")

    ports = {"itrim": (itrim_x, itrim_y), "vp": (vp_x, vp_y), "osc": (osc, guard_bottom - 1.0),
             "run": (run[0], guard_bottom - 1.0), "vddq": (vddq_x, vddq_y), "vss": (vss_x, vss_y),
             "top": max(guard_top + 0.4, snap(cap_y) + length + 0.6), "bottom": guard_bottom,
             "inner": -1.64}
    return cell, ports


UNIT_FINGER = 6.5
UNIT_GAP = 0.8


def half(names):
    """One of the two equal halves that a device, or a set of parallel devices, is drawn as."""
    kind, w, l, ng = VCO[names[0]]
    if any(VCO[name][0] != kind or VCO[name][2] != l for name in names):
        fail(f"layout: {names} can't be merged into one device")
    width = round(sum(VCO[name][1] for name in names) / 2, 3)
    return kind, width, l, math.ceil(width / UNIT_FINGER - 1e-9)


def place_row(top, outward, parts, row_top):
    """Units from the axis outwards on the right, mirrored on the left, tops at row_top."""
    units, x = [], UNIT_GAP / 2
    for key, side in outward:
        kind, w, l, ng = parts[key]
        width = ng * (l + 0.38) + 0.3
        for sign in (1, -1):
            left = x if sign > 0 else -x - width
            units.append((key, side, Mos(top, parts[key], left, row_top - w / ng)))
        x += width + UNIT_GAP
    return units, x - UNIT_GAP


def matching(top, y0):
    """V-to-I, rppd, pmos diode, header and fixed-current units of both channels in common centroid.

    Every device is split into two halves mirrored about the core axis, so both channels share one
    centroid; A and B alternate, and dummies close each row. y0 is the top of the pmos well tie.
    """
    parts = {"f": half(["xf1", "xf2", "xf3"]), "d": half(["xpd"]), "h": half(["xph1"]), "v": half(["xvi"])}
    if any(VCO[f"xph{k}"] != VCO["xph1"] for k in range(2, 6)):
        fail("layout: the headers xph1 to xph5 differ in size")
    upper_buses = {"vp_a": 0, "itrim_a": 1, "vbp": 2}
    lower_buses = {"vp_b": 0, "itrim_b": 1, "vss": 2, "itrim_a": 3}
    low_buses = {"src_a": 0, "vctl_a": 1, "vss": 2, "vctl_b": 3, "src_b": 4}
    ends = {}

    def reach(net, x, y):
        left, right = ends.get((net, y), (x, x))
        ends[(net, y)] = (min(left, x), max(right, x))

    def stub(x, y1, y2, net):
        box(top, "m1", x - 0.145, min(y1, y2), x + 0.145, max(y1, y2))
        via(top, x, y2, "m1", "m2", "none")
        reach(net, x, y2)

    def strips(device, parity, y, net=None):
        for index in range(parity, device.ng + 1, 2):
            device.extend(index, y)
            if net:
                via(top, device.strip(index), y, "m1", "m2", "none")
                reach(net, device.strip(index), y)

    # pmos row: sources up to the well tie; channel A's gates and drains go up to the buses over
    # the row and channel B's down to those under it, so no wire of one channel's vp crosses the
    # other's. Only the vbp stubs, all on top, cross vp_a.
    tie = (y0 - 0.4, y0)
    upper_y = {net: y0 - 1.9 + 0.5 * k for net, k in upper_buses.items()}
    p_top = y0 - 2.5
    p_units, p_half = place_row(top, [("h", "b"), ("h", "a"), ("h", "b"), ("h", "a"), ("d", "b"), ("d", "a"),
                                      ("h", "b"), ("h", "a"), ("h", "b"), ("h", "a"), ("h", "b"), ("h", "a"),
                                      ("f", "b"), ("f", "a"), ("d", None)], parts, p_top)
    p_bottom = min(device.y for key, side, device in p_units)
    lower_y = {net: p_bottom - 0.6 - 0.5 * k for net, k in lower_buses.items()}
    for key, side, device in p_units:
        strips(device, 0, tie[0])
        if side is None:
            pad = device.gate_bar("top")
            strips(device, 1, tie[0])
            box(top, "m1", pad[0] - 0.145, pad[1], pad[0] + 0.145, tie[0])
            continue
        buses = upper_y if side == "a" else lower_y
        drain = f"vp_{side}" if key == "h" else f"itrim_{side}"
        strips(device, 1, buses[drain], drain)
        if key == "f":
            stub(*device.gate_bar("top"), upper_y["vbp"], "vbp")
        else:
            stub(*device.gate_bar("top" if side == "a" else "bottom"), buses[f"itrim_{side}"], f"itrim_{side}")
    tap(top, "n", -p_half, tie[0], p_half, tie[1])
    box(top, "nwell", -p_half - 0.62, p_bottom - 0.62, p_half + 0.62, tie[1] + 0.62)
    box(top, "psd", -p_half - 0.18, p_bottom - 0.4, p_half + 0.18, p_top + 0.4)

    # nmos row: drains up to the buses between the rows, sources and V-to-I gates down
    n_top = p_bottom - 0.6 - 2.0 - 0.6
    n_units, n_half = place_row(top, [("v", "b"), ("v", "a"), ("v", None)], parts, n_top)
    n_bottom = min(device.y for key, side, device in n_units)
    low_y = {net: n_bottom - 0.96 - 0.5 * k for net, k in low_buses.items()}
    for key, side, device in n_units:
        if side is None:
            pad = device.gate_bar("bottom")
            stub(*pad, low_y["vss"], "vss")
            strips(device, 0, low_y["vss"], "vss")
            strips(device, 1, low_y["vss"], "vss")
            continue
        stub(*device.gate_bar("bottom"), low_y[f"vctl_{side}"], f"vctl_{side}")
        strips(device, 1, lower_y[f"itrim_{side}"], f"itrim_{side}")
        strips(device, 0, low_y[f"src_{side}"], f"src_{side}")
    for sign in (-1, 1):
        x = sign * (n_half + 0.8)
        tap(top, "p", x - 0.2, n_bottom, x + 0.2, n_top)
        box(top, "m1", x - 0.2, low_y["vss"], x + 0.2, n_bottom)
        via(top, x, low_y["vss"], "m1", "m2", "none")
        reach("vss", x, low_y["vss"])

    # rppd segments in rows of A, B, B, A between dummies; each channel's segments in series,
    # A fed at the left end and B at the right, joined alternately at the left and right ends
    width, length = VCO["xrd"]
    blocks = math.ceil(length / 70 - 1e-9)
    segment = round(length / (2 * blocks), 3)
    rows = [None] + ["a", "b", "b", "a"] * blocks + [None]
    pitch = width + 1.0
    resistor = layout.create_cell("rppd", "SG13_dev", {"w": f"{width:g}u", "l": f"{segment:g}u", "b": "0"})
    r_top = low_y["src_b"] - 1.0
    row_y = []
    for index in range(len(rows)):
        y = snap(r_top - 0.2 - width - index * pitch)
        top.insert(pya.DCellInstArray(resistor.cell_index(), pya.DTrans(pya.DTrans.R90, snap(segment / 2), y)))
        row_y.append(y + width / 2)
    head = segment / 2 + 0.28
    column = {"vss_left": -head - 0.9, "a": head + 0.9, "b": head + 1.8, "vss_right": head + 2.7}

    def extend_to(row, side_x, x):
        wire(top, "m1", side_x, row_y[row], x, row_y[row], width=0.3)
        via(top, x, row_y[row], "m1", "m2", "none")

    for side, first in (("a", -1), ("b", 1)):
        chain = [index for index, owner in enumerate(rows) if owner == side]
        x = first * head
        via(top, x, row_y[chain[0]], "m1", "m3")
        wire(top, "m3", x, row_y[chain[0]], x, low_y[f"src_{side}"])
        via(top, x, low_y[f"src_{side}"], "m2", "m3", "none")
        reach(f"src_{side}", x, low_y[f"src_{side}"])
        end = -first
        for this, following in zip(chain, chain[1:]):
            if following == this + 1:
                wire(top, "m1", end * head, row_y[this], end * head, row_y[following], width=0.3)
            else:
                for row in (this, following):
                    extend_to(row, end * head, column[side])
                wire(top, "m2", column[side], row_y[this], column[side], row_y[following])
            end = -end
        extend_to(chain[-1], end * head, column["vss_left" if end < 0 else "vss_right"])
    for row in (0, len(rows) - 1):
        extend_to(row, -head, column["vss_left"])
        extend_to(row, head, column["vss_right"])
    r_bottom = row_y[-1] - width / 2 - 0.2
    tap(top, "p", column["vss_left"], r_bottom - 1.0, column["vss_right"], r_bottom - 0.6)
    for x in (column["vss_left"], column["vss_right"]):
        wire(top, "m2", x, r_bottom - 0.8, x, low_y["vss"])
        via(top, x, r_bottom - 0.8, "m1", "m2", "none")
        reach("vss", x, low_y["vss"])

    # buses over their own reach
    for (net, y), (x1, x2) in ends.items():
        wire(top, "m2", x1, y, x2, y)
    reach_x = max(max(abs(x1), abs(x2)) for x1, x2 in ends.values())
    return {"upper": upper_y, "lower": lower_y, "low": low_y, "tie": (tie[0] + tie[1]) / 2,
            "reach": reach_x, "bottom": r_bottom - 1.0, "ends": ends}


def build():
    top = layout.create_cell("bosc_core")
    cell, ports, right = sampler()
    offset = snap(right + 1.6)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(-offset, 0)))
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.M90, offset, 0)))

    # grounded topmetal1 between the two hold capacitors, on their joined bottom plates
    plate_bottom, plate_top = ports["plate"]
    box(top, "m5", -1.7, plate_bottom, 1.7, plate_top)
    y = plate_bottom + 0.7
    while y < plate_top - 0.7:
        via(top, 0, y, "m5", "tm1")
        y += 0.84
    box(top, "tm1", -0.82, plate_bottom, 0.82, plate_top)
    for side, sign in (("a", -1), ("b", 1)):
        for port in ("in", "samp", "hold"):
            x, y = ports[port]
            label(top, "m2", sign * (offset - x), y, f"{port}_{side}")

        # switch well to its own input
        x = sign * (offset - ports["well"][0])
        wire(top, "m2", x, ports["in"][1], x, ports["well"][1])
    for port in ("vss", "vddq"):
        label(top, "m2", -offset + ports[port][0], ports[port][1], port)

    array = matching(top, -3.6)
    shift = snap(1.5 + 1.64)
    cell, ring_ports = ring(array["reach"] + 0.8 - shift)
    if shift != snap(1.5 - ring_ports["inner"]):
        fail("layout: ring guard moved")
    y = snap(array["bottom"] - 1.0 - ring_ports["top"])
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.M90, -shift, y)))
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(shift, y)))
    run_y = y + ring_ports["run"][1]
    for side, sign in (("a", -1), ("b", 1)):
        def at(x):
            return sign * (shift + x)

        x, yy = ring_ports["osc"]
        label(top, "m2", at(x), y + yy, f"osc_{side}")

        # itrim from beyond the ring's cap up to the pmos gate and drain buses, clear of every bus end
        x, yy = ring_ports["itrim"]
        buses = [array[level][f"itrim_{side}"] for level in ("lower", "upper") if f"itrim_{side}" in array[level]]
        wire(top, "m3", at(x), y + yy, at(x), buses[-1])
        for bus in buses:
            via(top, at(x), bus, "m2", "m3", "none")
            wire(top, "m2", at(x), bus, 0, bus)

        # vp the same way to the header drain bus
        x, yy = ring_ports["vp"]
        bus = array["upper" if side == "a" else "lower"][f"vp_{side}"]
        wire(top, "m3", at(x), y + yy, at(x), bus)
        via(top, at(x), bus, "m2", "m3", "none")
        wire(top, "m2", at(x), bus, 0, bus)

        # straps from the ring to the sampler rails
        for net, rail in (("vddq", ports["vddq"][1]), ("vss", ports["vss"][1])):
            x, yy = ring_ports[net]
            wire(top, "m3", at(x), y + yy, at(x), rail, width=1.0)
            # the ring's own rail already reaches the strap
            feeds = {y + yy: at(x), rail: sign * (offset - ports[net][0])}
            if net == "vddq":
                feeds[array["tie"]] = 0
                for step in range(4):
                    via(top, sign * (4.0 + 5.0 * step), array["tie"], "m1", "m2", "x")
            else:
                feeds[array["lower"]["vss"]] = 0
                feeds[array["low"]["vss"]] = 0
            for feed, end in feeds.items():
                via(top, at(x), feed, "m2", "m3", "none")
                wire(top, "m2", at(x), feed, end, feed)

        x, yy = ring_ports["run"]
        via(top, at(x), run_y, "m2", "m3", "none")

    # run between the rings, grounded shield on the axis
    wire(top, "m2", -shift - ring_ports["run"][0], run_y, shift + ring_ports["run"][0], run_y)
    label(top, "m2", 0, run_y, "run")
    shield_bottom, shield_top = y + ring_ports["bottom"], y + ring_ports["top"]
    tap(top, "p", -0.3, shield_bottom, 0.3, shield_top)
    wire(top, "m2", 0, shield_bottom, 0, shield_top, width=0.6)
    wire(top, "m3", 0, shield_bottom, 0, shield_top, width=0.6)
    vss_y = y + ring_ports["vss"][1]
    wire(top, "m2", -shift - ring_ports["inner"], vss_y, shift + ring_ports["inner"], vss_y)
    step = shield_bottom + 1.0
    while step < shield_top - 0.5:
        via(top, 0, step, "m1", "m3", "none")
        step += 3.0

    # bias ports
    low, lower, upper = array["low"], array["lower"], array["upper"]
    for net, y_bus, sign in (("vctl_a", low["vctl_a"], -1), ("vctl_b", low["vctl_b"], 1),
                             ("itrim_b", lower["itrim_b"], 1), ("vbp", upper["vbp"], -1)):
        x1, x2 = array["ends"][(net, y_bus)]
        label(top, "m2", x1 if sign < 0 else x2, y_bus, net)
    bounds = top.dbbox()
    box(top, "tgo", bounds.left, bounds.bottom, bounds.right, bounds.top)
    os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
    layout.write(OUT)


build()
