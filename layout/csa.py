import heapq
import os
import sys

import klayout.db as db

# restoring path and its switches: name, kind, w, l, nf, drain, gate, source, body
# nf > 1 is drawn as nf single-finger copies side by side
SMALL_DEVICES = [
    ("xo1", "nmos", 0.42, 0.5, 1, "open_gate", "reset", "vss", "vss"),
    ("xo2", "pmos", 0.42, 4, 1, "open_gate", "reset", "rep_gate", "vdd"),
    ("xs1", "pmos", 1, 1, 1, "hold", "switch_gate", "mf_gate", "vdd"),
    ("xd1", "pmos", 1, 2, 1, "damp", "damp_gate", "mf_gate", "vdd"),
    ("xg1", "nmos", 0.42, 4, 1, "switch_gate", "reset_b", "level", "vss"),
    ("xg2", "pmos", 0.42, 0.5, 1, "switch_gate", "reset_b", "vdd", "vdd"),
    ("xt5", "pmos", 2, 10, 1, "follower_drain", "level", "hold", "vdd"),
    ("xt4", "pmos", 2, 10, 1, "level", "level", "rep_gate", "vdd"),
    ("xd2", "pmos", 2, 10, 1, "damp_gate", "damp_gate", "rep_gate", "vdd"),
    ("xt8", "pmos", 2, 20, 1, "hold", "pullup_bias", "vdd", "vdd"),
    ("xt7", "pmos", 2, 20, 1, "pullup_bias", "pullup_bias", "vdd", "vdd"),
    ("xt6a", "nmos", 2, 20, 1, "pullup_bias", "nano_sink", "pullup_mid", "vss"),
    ("xt6b", "nmos", 2, 20, 1, "pullup_mid", "nano_sink", "vss", "vss"),
    ("xt11", "nmos", 4, 20, 1, "follower_drain", "nano_sink", "vss", "vss"),
    ("xt1a", "nmos", 2, 20, 1, "level", "nano_sink", "sink_mid", "vss"),
    ("xt1b", "nmos", 2, 20, 1, "sink_mid", "nano_sink", "vss", "vss"),
    ("xd3a", "nmos", 2, 20, 1, "damp_gate", "nano_sink", "damp_mid", "vss"),
    ("xd3b", "nmos", 2, 20, 1, "damp_mid", "nano_sink", "vss", "vss"),
    ("xt2", "nmos", 6, 20, 1, "nano_sink", "nano_sink", "vss", "vss"),
    ("xt3", "pmos", 1, 20, 1, "nano_sink", "nano", "vdd", "vdd"),
    ("xr6", "pmos", 80, 20, 4, "rep_gate", "nano", "vdd", "vdd"),
    ("xr5", "pmos", 20, 1, 1, "nano", "nano", "vdd", "vdd"),
    ("xrb", "pmos", 20, 1, 1, "in_replica", "nano", "vdd", "vdd"),
    ("xrf", "pmos", 1, 4, 1, "vss", "replica_drain", "in_replica", "in_replica"),
    ("xr2", "nmos", 8, 4, 2, "replica_drain", "ibias", "vss", "vss"),
    ("xr4", "nmos", 5, 4, 1, "nano", "ibias", "vss", "vss"),
    ("xr8", "nmos", 2.8, 8, 1, "vbl", "ibias", "vss", "vss"),
]

# opening switches, Mf, its baseline replica and the gate target, side by side inside one substrate ring
# The opening switches sit against Mf, so that the node between them carries almost no wiring.
MF_DEVICES = [
    ("xm6", "nvt", 1, 1, 1, "in", "open_gate", "mf_drain", "vss"),
    ("xm6b", "nvt", 1, 1, 1, "mf_drain", "reset", "in_replica", "vss"),
    ("xmf", "nvt", 1, 20, 1, "mf_drain", "mf_gate", "out", "vss"),
    ("xr7", "nvt", 100, 20, 10, "in_replica", "rep_gate", "vbl", "vss"),
    ("xr3", "nvt", 52, 10, 4, "rep_gate", "rep_gate", "in_replica", "vss"),
]

# top plate first, as in the schematic
CBOOT_PLATES = ("mf_gate", "amp_out")

# Mf's ring follows this device. Everything on mf_gate and hold, and the pairs matched
# to the follower and the pull-up, sit between Cf and the ring to keep those nodes short.
RING_AFTER = "xt7"

# this device and the ones after it are mirrored into row A, after the filter capacitors
ROW_A_FROM = "xt3"

# damping capacitor: units, size, top and bottom plate; one row above row B at the right end
DAMPING_CAP = (8, 34, "amp_out", "damp")

# filter capacitors to vss: name, size, top plate
FILTER_CAPS = [("xcn", 22, "nano_sink"), ("xcp", 22, "pullup_bias"), ("xcl", 30, "level"), ("xcg", 15, "damp_gate")]

# dominant-pole units, top plates on amp_out: name, size, bottom plate
COMPENSATION_CAPS = [("xcc1", 16.1, "cc_a"), ("xcc2", 14, "cc_b"),
                     ("xcc3", 12.7, "cc_c"), ("xcc4", 12.7, "cc_c"), ("xcc5", 12.7, "cc_c")]

# compensation switches and the range decoder, mirrored into row A after the restoring path's
# tail up to RANGE_ROW_B_FROM, which with the devices after it ends row B and evens the rows
RANGE_DEVICES = [
    ("xcsa", "nmos", 4, 0.5, 1, "cc_a", "sel_a", "vss", "vss"),
    ("xcda", "pmos", 1, 0.5, 1, "cc_a", "sel_a", "amp_out", "vdd"),
    ("xcsb", "nmos", 4, 0.5, 1, "cc_b", "sel_b", "vss", "vss"),
    ("xcdb", "pmos", 1, 0.5, 1, "cc_b", "sel_b", "amp_out", "vdd"),
    ("xcsc", "nmos", 12, 0.5, 1, "cc_c", "sel_c", "vss", "vss"),
    ("xcdc", "pmos", 1, 0.5, 1, "cc_c", "sel_c", "amp_out", "vdd"),
    ("xna1", "pmos", 2, 0.5, 1, "nor_mid", "range1", "vdd", "vdd"),
    ("xna2", "pmos", 2, 0.5, 1, "sel_a_b", "range0", "nor_mid", "vdd"),
    ("xna3", "nmos", 1, 0.5, 1, "sel_a_b", "range1", "vss", "vss"),
    ("xna4", "nmos", 1, 0.5, 1, "sel_a_b", "range0", "vss", "vss"),
    ("xia1", "pmos", 2, 0.5, 1, "sel_a", "sel_a_b", "vdd", "vdd"),
    ("xia2", "nmos", 1, 0.5, 1, "sel_a", "sel_a_b", "vss", "vss"),
    ("xib1", "pmos", 2, 0.5, 1, "sel_b_b", "range1", "vdd", "vdd"),
    ("xib2", "nmos", 1, 0.5, 1, "sel_b_b", "range1", "vss", "vss"),
    ("xib3", "pmos", 2, 0.5, 1, "sel_b", "sel_b_b", "vdd", "vdd"),
    ("xib4", "nmos", 1, 0.5, 1, "sel_b", "sel_b_b", "vss", "vss"),
    ("xnc1", "pmos", 1, 0.5, 1, "sel_c_b", "range1", "vdd", "vdd"),
    ("xnc2", "pmos", 1, 0.5, 1, "sel_c_b", "range0", "vdd", "vdd"),
    ("xnc3", "nmos", 2, 0.5, 1, "sel_c_b", "range1", "nand_mid", "vss"),
    ("xnc4", "nmos", 2, 0.5, 1, "nand_mid", "range0", "vss", "vss"),
    ("xic1", "pmos", 2, 0.5, 1, "sel_c", "sel_c_b", "vdd", "vdd"),
    ("xic2", "nmos", 1, 0.5, 1, "sel_c", "sel_c_b", "vss", "vss"),
]
RANGE_ROW_B_FROM = "xib1"

# feedback array, one letter a unit and the top row first: f fixed, a b c the banks, d the
# divider (top plate on div), x spare units shorted onto out. Every letter's centroid is the
# centre: b holds it, c and f each hold one of a pair of mirrored triples, the rest go in pairs.
CF_PLAN = [
    "cxfacac",
    "bccfbfb",
    "dabaxcd",
    "dfcbccd",
    "dcxabad",
    "bfbccfb",
    "cacafxc",
]
CF_UNIT = 4.32
# between columns, which hold the via strips, and between rows
CF_GAP = (2.0, 1.55)
CF_BOTTOM = {"f": "out", "d": "out", "x": "out", "a": "bank_a", "b": "bank_b", "c": "bank_c"}
# met2 slots under each row of units, bottom first; every net has its own met3 collector
CF_SLOTS = ["out", "bank_a", "bank_b", "bank_c"]

# bank switches beside the array: bank, native gate, w, nf, pmos gate, w, nf, the pull-up's
# w and nf (its gate is the native's), and the array row (0 at the centre) whose out and bank
# slots run on as the switch's rails
BANK_SWITCHES = [
    ("bank_c", "sel_c", 150, 15, "sel_c_b", 120, 12, 20, 4, -4),
    ("bank_b", "sel_b", 90, 9, "sel_b_b", 72, 8, 20, 4, -1),
    ("bank_a", "sel_a", 80, 8, "sel_a_b", 64, 8, 20, 4, 2),
]
NATIVE_L = 1
PMOS_L = 0.5

# load: groups, rows and fingers a row. Five fingers a row keep every p-diffusion within
# 15 um of its group's well ring (latch-up rule LU.3).
LOAD = (4, 2, 5)

PORTS = ["vdd", "vss", "in", "out", "amp_out", "vbl", "ibias", "pbias", "nsink", "ncas", "reset", "reset_b", "div",
         "range1", "range0"]

# channel tracks, bottom to top
TRACKS = [
    "vss", "in", "ncas", "cc_a", "cc_b", "cc_c", "range1", "range0", "nor_mid", "nand_mid",
    "fold", "fold_source", "nsink", "pbias", "ibias", "nano", "vbl",
    "replica_drain", "in_replica", "rep_gate", "nano_sink", "pullup_bias", "sink_mid", "hold",
    "pullup_mid", "level", "damp_gate", "damp_mid", "follower_drain", "switch_gate", "open_gate", "reset", "reset_b", "out",
    "mf_gate", "amp_out", "damp", "vdd", "mf_drain", "div",
    "sel_a", "sel_a_b", "sel_b", "sel_b_b", "sel_c", "sel_c_b", "bank_a", "bank_b", "bank_c",
]
WIDE_TRACKS = {"vdd": 1.2, "vss": 1.2}
# extra space on each side of a track
TRACK_CLEARANCE = {"in": 1.5, "mf_gate": 1.0}

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20), "lvtn": (125, 44), "npc": (95, 20),
    "rpm": (86, 20), "polyres": (66, 13),
}
LABEL_LAYERS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN_LAYERS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

METALS = ["li", "met1", "met2", "met3", "met4"]
# cut layer, size and spacing above each metal
CUTS = {"li": ("mcon", 0.17, 0.19), "met1": ("via1", 0.15, 0.17),
        "met2": ("via2", 0.2, 0.2), "met3": ("via3", 0.2, 0.2)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("csa")
stubs = []
# a group drawn with its terminals on the lower side can be mirrored about this height
mirror = [None]


def nm(value):
    return int(round(value * 200)) * 5


def flip(y):
    return y if mirror[0] is None else 2 * mirror[0] - y


def box(layer, x1, y1, x2, y2):
    index = layout.layer(*LAYERS[layer])
    y1, y2 = flip(y1), flip(y2)
    top.shapes(index).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def label(metal, text, x, y, size=0.5):
    box_pin = db.Box(nm(x - size / 2), nm(y - size / 2), nm(x + size / 2), nm(y + size / 2))
    top.shapes(layout.layer(*PIN_LAYERS[metal])).insert(box_pin)
    top.shapes(layout.layer(*LABEL_LAYERS[metal])).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def cuts(layer, x1, y1, x2, y2, size, space):
    pitch = size + space
    columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = (x1 + x2) / 2 - ((columns - 1) * pitch + size) / 2
    y0 = (y1 + y2) / 2 - ((rows - 1) * pitch + size) / 2
    for i in range(columns):
        for j in range(rows):
            box(layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def via_stack(x1, y1, x2, y2, bottom, upper):
    first, last = METALS.index(bottom), METALS.index(upper)
    for metal in METALS[first:last + 1]:
        box(metal, x1, y1, x2, y2)
    for metal in METALS[first:last]:
        cut, size, space = CUTS[metal]
        cuts(cut, x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1, size, space)


def contact_column(x, y1, y2, strip=0.29):
    # diffusion or tap strip to met1
    cuts("licon", x - 0.085, y1 + 0.1, x + 0.085, y2 - 0.1, 0.17, 0.17)
    box("li", x - 0.125, y1 + 0.02, x + 0.125, y2 - 0.02)
    cuts("mcon", x - 0.085, y1 + 0.1, x + 0.085, y2 - 0.1, 0.17, 0.19)
    box("met1", x - strip / 2, y1 + 0.04, x + strip / 2, y2 - 0.04)


def poly_contact(x1, y1, x2, y2):
    # poly pad or bar to met1
    cuts("licon", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1, 0.17, 0.17)
    box("npc", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    box("li", x1, y1, x2, y2)
    cuts("mcon", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1, 0.17, 0.19)
    box("met1", x1, y1, x2, y2)


def implants(kind, x1, y1, x2, y2):
    box("psdm" if kind == "pmos" else "nsdm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    if kind == "nvt":
        box("lvtn", x1 - 0.4, y1 - 0.4, x2 + 0.4, y2 + 0.4)


def stub(net, x, y, side, width=0.4):
    # side "a" runs up on met1 from below the channel, "b" runs down on met3 from above it
    stubs.append((net, x, flip(y), side, width))


# Fingers stand vertically, with the gate bar above and the source and drain rails 1 and 2 um
# below, or at the heights given in rails, where each strip drops two vias onto a 0.7 um line.
def mos_row(x0, yb, kind, w, l, nf, first="s", sd=0.5, dummy=False, rails=None):
    kinds = []
    for i in range(nf + 1):
        kinds.append(first if i % 2 == 0 else ("d" if first == "s" else "s"))
    if dummy:
        kinds = ["x"] + kinds + ["x"]
    pitch = sd + l
    right = x0 + len(kinds) * sd + (len(kinds) - 1) * l
    box("diff", x0, yb, right, yb + w)
    implants(kind, x0, yb, right, yb + w)
    centers = [x0 + i * pitch + sd / 2 for i in range(len(kinds))]
    gates = [(x0 + sd + i * pitch, x0 + sd + i * pitch + l) for i in range(len(kinds) - 1)]
    real = gates[1:-1] if dummy else gates
    for gx1, gx2 in real:
        box("poly", gx1, yb - 0.3, gx2, yb + w + 1.0)
    bar = (real[0][0], yb + w + 0.5, real[-1][1], yb + w + 1.0)
    box("poly", *bar)
    poly_contact(*bar)
    if dummy:
        # end dummies with gate, outer diffusion and neighbouring source tied together in li
        for gate, strips in ((gates[0], (0, 1)), (gates[-1], (-2, -1))):
            box("poly", gate[0], yb - 1.1, gate[1], yb + w + 0.2)
            middle = (gate[0] + gate[1]) / 2
            box("licon", middle - 0.085, yb - 0.935, middle + 0.085, yb - 0.765)
            box("npc", middle - 0.185, yb - 1.035, middle + 0.185, yb - 0.665)
            a, b = centers[strips[0]], centers[strips[1]]
            box("li", a - 0.125, yb - 1.1, b + 0.125, yb - 0.6)
            for c in (a, b):
                box("li", c - 0.125, yb - 1.1, c + 0.125, yb + 0.1)
    reach = 0.25 if rails is None else 0.35
    rails = rails or {"s": yb - 1.0, "d": yb - 2.0}
    for c, k in zip(centers, kinds):
        cuts("licon", c - 0.085, yb + 0.1, c + 0.085, yb + w - 0.1, 0.17, 0.17)
        box("li", c - 0.125, yb + 0.02, c + 0.125, yb + w - 0.02)
        if k == "x":
            continue
        cuts("mcon", c - 0.085, yb + 0.1, c + 0.085, yb + w - 0.1, 0.17, 0.19)
        box("met1", c - 0.145, rails[k] - reach, c + 0.145, yb + w - 0.04)
        cuts("via1", c - 0.075, rails[k] - reach + 0.1, c + 0.075, rails[k] + reach - 0.1, 0.15, 0.17)
    strips = {k: [c for c, kk in zip(centers, kinds) if kk == k] for k in "sd"}
    return {"left": x0, "right": right, "bar": bar, "rails": rails, "strips": strips,
            "top": yb + w + 1.0, "bottom": yb - 2.25}


def rail(row, terminal, x):
    y = row["rails"][terminal]
    xs = row["strips"][terminal] + [x]
    box("met2", min(xs) - 0.2, y - 0.25, max(xs) + 0.2, y + 0.25)
    via_stack(x - 0.25, y - 0.25, x + 0.25, y + 0.25, "met1", "met2")


def trunk(x, y1, y2):
    box("met1", x - 0.2, y1, x + 0.2, y2)


# tap ring in li, with its n-well for kind "n"; pins sit on the side facing the channel
def ring(x1, y1, x2, y2, kind, pins=()):
    t = 0.6
    for bx in ((x1, y1, x2, y1 + t), (x1, y2 - t, x2, y2), (x1, y1, x1 + t, y2), (x2 - t, y1, x2, y2)):
        box("tap", *bx)
        box("li", *bx)
    for y in (y1 + t / 2, y2 - t / 2):
        cuts("licon", x1 + 0.2, y - 0.085, x2 - 0.2, y + 0.085, 0.17, 0.33)
    for x in (x1 + t / 2, x2 - t / 2):
        cuts("licon", x - 0.085, y1 + t + 0.2, x + 0.085, y2 - t - 0.2, 0.17, 0.33)
    implant = "nsdm" if kind == "n" else "psdm"
    for bx in ((x1, y1, x2, y1 + t), (x1, y2 - t, x2, y2), (x1, y1, x1 + t, y2), (x2 - t, y1, x2, y2)):
        box(implant, bx[0] - 0.2, bx[1] - 0.2, bx[2] + 0.2, bx[3] + 0.2)
    if kind == "n":
        box("nwell", x1 - 0.5, y1 - 0.5, x2 + 0.5, y2 + 0.5)
    for net, x, side in pins:
        y = y2 - t / 2 if side == "a" else y1 + t / 2
        cuts("mcon", x - 0.2, y - 0.2, x + 0.2, y + 0.2, 0.17, 0.19)
        box("met1", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        if side == "a":
            stub(net, x, y, "a")
        else:
            via_stack(x - 0.25, y - 0.25, x + 0.25, y + 0.25, "met1", "met3")
            stub(net, x, y, "b")


# one finger, every terminal brought down to a stub, on met3 unless drawn mirrored in row A
def small_device(x0, yb, kind, w, l, drain, gate, source, body, tap=True, side="b"):
    sd = 1.0
    start = x0
    # A long and wide finger gets a third tap strip on its source side, because the far corner
    # of its source would otherwise be over 15 um from the tap (latch-up rule LU.3).
    left_tap = tap and min(l + 2.8, w + 0.8) > 10.0
    if left_tap:
        x0 += 1.4
    yd = yb + 2.0
    right = x0 + 2 * sd + l
    box("diff", x0, yd, right, yd + w)
    implants(kind, x0, yd, right, yd + w)
    gx1, gx2 = x0 + sd, x0 + sd + l
    box("poly", gx1, yd - 1.0, gx2, yd + w + 0.3)
    gc = (gx1 + gx2) / 2
    poly_contact(gc - 0.165, yd - 0.915, gc + 0.165, yd - 0.585)
    pins = [(source, x0 + sd / 2, yd + w / 2), (gate, gc, yd - 0.75), (drain, right - sd / 2, yd + w / 2)]
    for x in (x0 + sd / 2, right - sd / 2):
        contact_column(x, yd, yd + w)
    edge = right
    if tap:
        # tap beside the drain and along the top, so no diffusion is far from it
        tx1, tx2 = right + 0.8, right + 1.4
        ty1, ty2 = yd + w + 0.8, yd + w + 1.4
        implant = "nsdm" if kind == "pmos" else "psdm"
        strips = [(tx1, yd, tx2, ty2), (start, ty1, tx2, ty2)]
        if left_tap:
            strips.append((start, yd, start + 0.6, ty2))
            cuts("licon", start + 0.215, yd + 0.2, start + 0.385, ty1 - 0.2, 0.17, 0.33)
        for bx in strips:
            box("tap", *bx)
            box(implant, bx[0] - 0.2, bx[1] - 0.2, bx[2] + 0.2, bx[3] + 0.2)
            box("li", bx[0] + 0.1, bx[1] + 0.1, bx[2] - 0.1, bx[3] - 0.1)
        cuts("licon", x0 + 0.2, ty1 + 0.215, tx1 - 0.2, ty2 - 0.215, 0.17, 0.33)
        contact_column((tx1 + tx2) / 2, yd, ty2)
        pins.append((body, (tx1 + tx2) / 2, yd + 0.5))
        edge = tx2
        if kind == "pmos":
            box("nwell", start - 0.5, yd - 0.5, tx2 + 0.5, ty2 + 0.5)
            edge = tx2 + 0.5
    for net, x, y in pins:
        box("met1", x - 0.145, yb, x + 0.145, y)
        via_stack(x - 0.2, yb, x + 0.2, yb + 0.5, "met1", "met3" if side == "b" else "met1")
        stub(net, x, yb + 0.25, side)
    return edge


def mim_unit(x, y, size):
    # The top plate is contacted in the middle only, because met4 over the whole unit
    # adds its overlap with the bottom plate to the node as wiring capacitance.
    box("capm", x, y, x + size, y + size)
    middle_x, middle_y = x + size / 2, y + size / 2
    cuts("via3", middle_x - 1.0, middle_y - 1.0, middle_x + 1.0, middle_y + 1.0, 0.2, 0.4)
    box("met4", middle_x - 1.2, middle_y - 1.2, middle_x + 1.2, middle_y + 1.2)
    return middle_x, middle_y


# columns by rows of units inside a ring of dummy units on vss, all connections leaving on the lower side
def mim_array(x0, y0, size, top_net, bottom_net, side="b", gap=3.0, columns=2, rows=2):
    low = "met3" if side == "b" else "met1"
    pitch = size + gap
    margin = 1.5
    x2 = x0 + (columns + 2) * pitch - gap + 2 * margin
    y2 = y0 + (rows + 2) * pitch - gap + 2 * margin
    ux = [x0 + margin + i * pitch for i in range(columns + 2)]
    uy = [y0 + margin + j * pitch for j in range(rows + 2)]
    inner = (ux[1] - 0.5, uy[1] - 0.5, ux[columns] + size + 0.5, uy[rows] + size + 0.5)
    box("met3", *inner)
    # dummy frame, the inner plate's outline plus 2 um cut out
    box("met3", x0, y0, x2, inner[1] - 2.0)
    box("met3", x0, inner[3] + 2.0, x2, y2)
    box("met3", x0, y0, inner[0] - 2.0, y2)
    box("met3", inner[2] + 2.0, y0, x2, y2)
    centres = {}
    for i in range(columns + 2):
        for j in range(rows + 2):
            centres[i, j] = mim_unit(ux[i], uy[j], size)
            if not (1 <= i <= columns and 1 <= j <= rows):
                tie_dummy(*centres[i, j], i, j, columns + 1, rows + 1, (x0, y0, x2, y2))
    middle = columns // 2
    xc = (ux[middle] + size + ux[middle + 1]) / 2
    yc = uy[1] + (rows * pitch - gap) / 2
    exit_y = y0 - 3.0
    for j in range(1, rows + 1):
        box("met4", centres[1, j][0], centres[1, j][1] - 0.25, centres[columns, j][0], centres[1, j][1] + 0.25)
    # top plate leaves through the gap between the two lower dummies
    box("met4", xc - 0.25, exit_y, xc + 0.25, centres[1, rows][1] + 0.25)
    via_stack(xc - 0.5, exit_y, xc + 0.5, exit_y + 1.0, low, "met4")
    stub(top_net, xc, exit_y + 0.5, side)
    # bottom plate drops to met2 in the central gap and runs out under the frame
    via_stack(xc - 0.5, yc - 0.5, xc + 0.5, yc + 0.5, "met2", "met3")
    bx = xc - 4.0
    box("met2", bx - 0.25, yc - 0.25, xc, yc + 0.25)
    box("met2", bx - 0.25, exit_y, bx + 0.25, yc + 0.25)
    via_stack(bx - 0.5, exit_y, bx + 0.5, exit_y + 1.0, "met2" if side == "b" else "met1", "met3")
    stub(bottom_net, bx, exit_y + 0.5, side)
    # dummy frame to vss
    vx = xc + 4.0
    box("met3", vx - 0.5, exit_y, vx + 0.5, y0 + 1.0)
    if side == "a":
        via_stack(vx - 0.5, exit_y, vx + 0.5, exit_y + 1.0, "met1", "met3")
    stub("vss", vx, exit_y + 0.5, side)
    return x2


# dummy top plate tied to the frame at the outer margin
def tie_dummy(cx, cy, i, j, last_i, last_j, frame):
    x0, y0, x2, y2 = frame
    if j == 0:
        land = (cx - 0.25, y0 + 0.3, cx + 0.25, y0 + 0.8)
    elif j == last_j:
        land = (cx - 0.25, y2 - 0.8, cx + 0.25, y2 - 0.3)
    elif i == 0:
        land = (x0 + 0.3, cy - 0.25, x0 + 0.8, cy + 0.25)
    else:
        land = (x2 - 0.8, cy - 0.25, x2 - 0.3, cy + 0.25)
    box("met4", min(cx - 0.25, land[0]), min(cy - 0.25, land[1]), max(cx + 0.25, land[2]), max(cy + 0.25, land[3]))
    via_stack(*land, "met3", "met4")


# Neighbouring units joined on met4 through their top plates, vertical steps first because a
# horizontal one crosses a bottom plate's via strip.
def strap_tree(units, root):
    joined, edges, queue = {root}, [], []

    def reach(unit):
        for (di, dj), cost in (((0, 1), 1), ((0, -1), 1), ((1, 0), 2), ((-1, 0), 2)):
            other = (unit[0] + di, unit[1] + dj)
            if other in units and other not in joined:
                heapq.heappush(queue, (cost, other, unit))

    reach(root)
    while queue:
        cost, unit, parent = heapq.heappop(queue)
        if unit not in joined:
            joined.add(unit)
            edges.append((parent, unit))
            reach(unit)
    if joined != set(units):
        sys.exit("the array's top plates on in are not all joined")
    return edges


# Cf, the divider and the spares inside a ring of dummies. Each unit has its own bottom plate
# with a via strip on its right, dropping onto its net's slot under the row; the slots run right
# to one met3 collector for each net. Magic counts all met4 over a bottom plate as wiring, capm
# or not, so the top plates are contacted at their edges and wired across the gaps.
def cf_array(x0, y0):
    size, margin, strip = CF_UNIT, 1.5, 0.55
    column_gap, row_gap = CF_GAP
    half = len(CF_PLAN) // 2
    span = range(-half - 1, half + 2)
    x2 = x0 + 2 * margin + len(span) * (size + column_gap) - column_gap
    y2 = y0 + 2 * margin + len(span) * (size + row_gap) - row_gap
    ux = {i: x0 + margin + (i + half + 1) * (size + column_gap) for i in span}
    uy = {j: y0 + margin + (j + half + 1) * (size + row_gap) for j in span}
    exit_y = y0 - 3.0

    def slot_y(j, net):
        return uy[j] + 0.35 + 1.05 * CF_SLOTS.index(net)

    def gap_x(i):
        return ux[i] + size + column_gap / 2

    # one via3 just inside the edge, because a second one adds about 0.05 fF of wiring on in
    def contact(unit, side):
        i, j = unit
        x, y = ux[i] + size / 2, uy[j] + size / 2
        inset = size / 2 - 0.25
        x += {"left": -inset, "right": inset}.get(side, 0)
        y += {"bottom": -inset, "top": inset}.get(side, 0)
        box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        box("met4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
        return x, y

    def wire(*points):
        for (ax, ay), (bx, by) in zip(points, points[1:]):
            box("met4", min(ax, bx) - 0.165, min(ay, by) - 0.165, max(ax, bx) + 0.165, max(ay, by) + 0.165)

    # units
    kinds = {}
    for j in span:
        for i in span:
            if max(abs(i), abs(j)) > half:
                centre = mim_unit(ux[i], uy[j], size)
                tie_dummy(*centre, i + half + 1, j + half + 1, 2 * half + 2, 2 * half + 2, (x0, y0, x2, y2))
            else:
                kinds[i, j] = CF_PLAN[half - j][i + half]
                box("capm", ux[i], uy[j], ux[i] + size, uy[j] + size)

    # frame under the dummy ring, open where the top plates leave
    inner = (ux[-half] - column_gap + 0.14, uy[-half] - row_gap + 0.14, ux[half + 1] - 0.14, uy[half + 1] - 0.14)
    box("met3", x0, inner[3], x2, y2)
    box("met3", x0, y0, inner[0], y2)
    box("met3", inner[2], y0, x2, y2)
    exits = [gap_x(-half - 1), gap_x(0), gap_x(half)]
    edges = [x0] + [edge for x in exits for edge in (x - column_gap / 2 + 0.14, x + column_gap / 2 - 0.14)] + [x2]
    for left, right in zip(edges[::2], edges[1::2]):
        box("met3", left, y0, right, inner[1])
    for x in (x0 + 1.0, gap_x(-2), gap_x(1)):
        box("met3", x - 0.5, exit_y, x + 0.5, y0 + 1.0)
        stub("vss", x, exit_y + 0.5, "b")

    # bottom plates and their slots
    slots = {}
    for (i, j), kind in kinds.items():
        net = CF_BOTTOM[kind]
        box("met3", ux[i] - 0.14, uy[j] - 0.14, ux[i] + size + strip, uy[j] + size + 0.14)
        via_x = ux[i] + size + 0.3
        y = slot_y(j, net)
        box("via2", via_x - 0.1, y - 0.1, via_x + 0.1, y + 0.1)
        slots.setdefault((j, net), []).append(via_x)
        if kind == "x":
            # spare top plate onto its own bottom plate
            x, y = contact((i, j), "right")
            wire((x, y), (via_x, y))
            box("via3", via_x - 0.1, y - 0.1, via_x + 0.1, y + 0.1)
    for bank, *sizes, row in BANK_SWITCHES:
        for net in ("out", bank):
            slots.setdefault((row, net), [])

    # collectors
    width, space = 1.5, 0.6
    collector = {net: x2 + 0.8 + width / 2 + k * (width + space) for k, net in enumerate(CF_SLOTS)}
    for (j, net), xs in slots.items():
        y = slot_y(j, net)
        xc = collector[net]
        box("met2", min(xs + [xc]) - 0.3, y - 0.35, xc + width / 2, y + 0.35)
        via_stack(xc - width / 2, y - 0.35, xc + width / 2, y + 0.35, "met2", "met3")
    for net, xc in collector.items():
        top_y = max(slot_y(j, other) for j, other in slots if other == net)
        box("met3", xc - width / 2, exit_y, xc + width / 2, top_y + 0.35)
        stub(net, xc, exit_y + 0.5, "b", width=1.0)

    # top plates on in, leaving from the root's lower edge through the frame
    units = {unit for unit, kind in kinds.items() if kind in "fabc"}
    root = (0, -half)
    for a, b in strap_tree(units, root):
        if a[0] == b[0]:
            lower, upper = sorted((a, b), key=lambda unit: unit[1])
            wire(contact(lower, "top"), contact(upper, "bottom"))
        else:
            left, right = sorted((a, b))
            wire(contact(left, "right"), contact(right, "left"))
    x, y = contact(root, "bottom")
    band = uy[-half] - row_gap / 2
    wire((x, y), (x, band), (gap_x(0), band), (gap_x(0), exit_y + 0.5))
    via_stack(gap_x(0) - 0.5, exit_y, gap_x(0) + 0.5, exit_y + 1.0, "met3", "met4")
    stub("in", gap_x(0), exit_y + 0.5, "b")

    # divider top plates, one wire down each side gap
    for side, column, edge in ((-1, -half, "left"), (1, half, "right")):
        rows = [j for (i, j), kind in kinds.items() if kind == "d" and i == column]
        wire_x = gap_x(column + min(side, 0))
        for j in rows:
            x, y = contact((column, j), edge)
            wire((x, y), (wire_x, y))
        wire((wire_x, exit_y + 0.5), (wire_x, uy[max(rows)] + size / 2))
        via_stack(wire_x - 0.5, exit_y, wire_x + 0.5, exit_y + 1.0, "met3", "met4")
        stub("div", wire_x, exit_y + 0.5, "b")
    return collector, slot_y, uy


# Each bank's native and pmos switches stand in one row just above the array row whose out and
# bank slots run on as their rails, the natives in a substrate ring and the pmos devices with
# the bank's pull-up in a well ring beside them. The pull-up's source takes a free slot to the ring.
def bank_switches(x, collector, slot_y, uy):
    sd = 0.5

    def width(nf, l):
        return (nf + 1) * sd + nf * l

    native_x = x + 2.5
    native_x2 = native_x + max(width(switch[3], NATIVE_L) for switch in BANK_SWITCHES) + 2.5
    pmos_x = native_x2 + 4.5
    pull_up_x = pmos_x + max(width(switch[6], PMOS_L) for switch in BANK_SWITCHES) + 1.0
    pmos_x2 = pull_up_x + max(width(switch[8], PMOS_L) for switch in BANK_SWITCHES) + 2.5
    bottoms, tops = [], []
    for k, switch in enumerate(BANK_SWITCHES):
        bank, native_gate, native_w, native_nf, pmos_gate, pmos_w, pmos_nf, pull_up_w, pull_up_nf, row = switch
        rails = {"s": slot_y(row, "out"), "d": slot_y(row, bank)}
        yb = uy[row] + CF_UNIT + 0.3
        native = mos_row(native_x, yb, "nvt", native_w / native_nf, NATIVE_L, native_nf, rails=rails)
        pmos = mos_row(pmos_x, yb, "pmos", pmos_w / pmos_nf, PMOS_L, pmos_nf, rails=rails)
        free = slot_y(row, next(net for net in CF_SLOTS if net not in ("out", bank)))
        pull_up = mos_row(pull_up_x, yb, "pmos", pull_up_w / pull_up_nf, PMOS_L, pull_up_nf, first="d",
                          rails={"d": rails["d"], "s": free})
        box("met2", collector["out"], rails["s"] - 0.35, pmos["right"] + 0.1, rails["s"] + 0.35)
        box("met2", collector[bank], rails["d"] - 0.35, max(pull_up["strips"]["d"]) + 0.3, rails["d"] + 0.35)
        # past the collectors each rail widens over the slots nearest to it
        used = [CF_SLOTS.index("out"), CF_SLOTS.index(bank)]
        for net, own in zip(("out", bank), used):
            nearest = [slot for slot in range(len(CF_SLOTS)) if min(used, key=lambda u: (abs(u - slot), u)) == own]
            box("met2", max(collector.values()) + 1.25, slot_y(row, CF_SLOTS[min(nearest)]) - 0.35,
                pmos["right"] + 0.1, slot_y(row, CF_SLOTS[max(nearest)]) + 0.35)
        box("met2", min(pull_up["strips"]["s"]) - 0.3, free - 0.35, pmos_x2 - 0.05, free + 0.35)
        cuts("mcon", pmos_x2 - 0.385, free - 0.085, pmos_x2 - 0.215, free + 0.085, 0.17, 0.19)
        box("met1", pmos_x2 - 0.55, free - 0.3, pmos_x2 - 0.05, free + 0.3)
        box("via1", pmos_x2 - 0.375, free - 0.075, pmos_x2 - 0.225, free + 0.075)
        # gate stubs drop past the rows below, each in its own column
        for drawn, gate, x_gate in ((native, native_gate, native_x + 1.0 + 1.5 * k),
                                    (pmos, pmos_gate, pmos_x + 0.75 + 1.5 * k),
                                    (pull_up, native_gate, pull_up_x + 0.75 + 1.5 * k)):
            bar = drawn["bar"]
            via_stack(x_gate - 0.25, bar[1], x_gate + 0.25, bar[3], "met1", "met3")
            stub(gate, x_gate, (bar[1] + bar[3]) / 2, "b")
        bottoms.append(uy[row])
        tops.append(max(native["top"], pmos["top"]))
    spans = sorted(zip(bottoms, tops))
    if any(upper[0] < lower[1] + 0.3 for lower, upper in zip(spans, spans[1:])):
        sys.exit("bank switch rows overlap; move them to other array rows")
    low, high = min(bottoms) - 0.8, max(tops) + 1.5
    ring(x, low, native_x2, high, "p", pins=[("vss", x + 1.0, "b")])
    ring(native_x2 + 2.0, low, pmos_x2, high, "n", pins=[("vdd", native_x2 + 3.0, "b")])
    return pmos_x2 + 0.5


def single_mim(x0, y0, size, top_net, bottom_net):
    box("met3", x0, y0, x0 + size + 4.0, y0 + size + 1.0)
    xc, yc = mim_unit(x0 + 3.0, y0 + 0.5, size)
    box("met4", xc - 0.25, yc, xc + 0.25, y0 + size + 4.0)
    via_stack(xc - 0.5, y0 + size + 3.0, xc + 0.5, y0 + size + 4.0, "met1", "met4")
    stub(top_net, xc, y0 + size + 3.5, "a")
    box("met3", x0 + 0.5, y0 + size + 1.0, x0 + 1.5, y0 + size + 4.0)
    via_stack(x0 + 0.5, y0 + size + 3.0, x0 + 1.5, y0 + size + 4.0, "met1", "met3")
    stub(bottom_net, x0 + 1.0, y0 + size + 3.5, "a")
    return x0 + size + 4.0


# A row of units on one bottom plate, top plates strapped on met4, ending at x_end. It needs
# no dummies: only its time constant matters, not a ratio. Both terminals leave downwards
# on met3, in the outermost columns under the row that are clear of every other stub.
def mim_row(x_end, y0, count, size, top_net, bottom_net):
    gap = 2.0
    x0 = x_end - count * (size + gap)
    taken = [s[1] for s in stubs if s[3] == "b"]
    clear = [c / 2 for c in range(int(2 * x0) + 4, int(2 * x_end) - 4)
             if all(abs(c / 2 - t) >= 1.2 for t in taken)]
    top_x, bottom_x = clear[0], clear[-1]
    box("met3", x0, y0, x_end, y0 + size + 2.0)
    centres = [mim_unit(x0 + 1.0 + i * (size + gap), y0 + 1.0, size) for i in range(count)]
    yc = centres[0][1]
    box("met4", min(top_x, centres[0][0]) - 0.25, yc - 0.25, max(top_x, centres[-1][0]) + 0.25, yc + 0.25)
    # the top plate drops on met4 from the strap to a landing just below the bottom plate
    land = y0 - 2.0
    box("met4", top_x - 0.25, land, top_x + 0.25, yc + 0.25)
    via_stack(top_x - 0.5, land, top_x + 0.5, land + 1.0, "met3", "met4")
    stub(top_net, top_x, land + 0.5, "b")
    stub(bottom_net, bottom_x, y0 + 0.5, "b")


# Magic reports the length of the poly-resistor marker, so l is drawn on that layer.
def poly_resistor(x0, y0, w, l, left_net, right_net):
    head = 2.3
    box("poly", x0 - head, y0, x0 + l + head, y0 + w)
    box("polyres", x0, y0, x0 + l, y0 + w)
    box("rpm", x0 - head - 0.2, y0 - 0.2, x0 + l + head + 0.2, y0 + w + 0.2)
    box("psdm", x0 - head - 0.11, y0 - 0.11, x0 + l + head + 0.11, y0 + w + 0.11)
    box("npc", x0 - head - 0.095, y0 - 0.095, x0 + l + head + 0.095, y0 + w + 0.095)
    for net, xa in ((left_net, x0 - 2.18), (right_net, x0 + l + 0.18)):
        # the resistor's contacts are 2.0 by 0.19 um slots
        count = int((w - 0.4 - 0.19) / 0.71) + 1
        start = y0 + w / 2 - ((count - 1) * 0.71 + 0.19) / 2
        for k in range(count):
            box("licon", xa, start + k * 0.71, xa + 2.0, start + k * 0.71 + 0.19)
        box("li", xa - 0.08, y0 + 0.1, xa + 2.08, y0 + w - 0.1)
        cuts("mcon", xa + 0.1, y0 + 0.2, xa + 1.9, y0 + w - 0.2, 0.17, 0.19)
        box("met1", xa - 0.05, y0 + 0.1, xa + 2.05, y0 + w - 0.1)
        stub(net, xa + 1.0, y0 + w - 0.5, "a")


# alternate rows are mirrored, so each terminal's centroid is the group's centre
def centroid_group(x, yb, kind, w, l, rows, per_row, drain, gate, source):
    built = []
    y = yb
    for r in range(rows):
        first = "s" if r % 2 == 0 else "d"
        row = mos_row(x, y, kind, w, l, per_row, first=first)
        built.append(row)
        y = row["top"] + 3.0
    right = built[0]["right"]
    for row in built:
        rail(row, "s", x - 1.0)
        rail(row, "d", right + 2.0)
        box("met1", row["bar"][2], row["bar"][1], right + 1.2, row["bar"][3])
    top_y = built[-1]["top"] + 3.0
    trunk(x - 1.0, built[0]["rails"]["s"], top_y)
    trunk(right + 1.0, built[0]["bar"][1], top_y)
    trunk(right + 2.0, built[0]["rails"]["d"], top_y)
    stub(source, x - 1.0, top_y, "a")
    stub(gate, right + 1.0, top_y, "a")
    stub(drain, right + 2.0, top_y, "a")
    return x - 2.5, built[0]["bottom"] - 1.5, right + 3.5, built[-1]["top"] + 1.5


def small_devices(x, yb, devices, side="b"):
    for name, kind, w, l, nf, drain, gate, source, body in devices:
        for finger in range(nf):
            x = small_device(x, yb, kind, w / nf, l, drain, gate, source, body, side=side) + 3.0
    return x


# row A, below the channel

# input device with its replica, n-well ring on vdd and substrate ring on vss
x = 4.0
yb = 5.0
xm1 = mos_row(x, yb, "pmos", 20, 0.5, 50, dummy=True)
rail(xm1, "s", x - 1.0)
rail(xm1, "d", xm1["right"] + 1.0)
xr1 = mos_row(xm1["right"] + 3.0, yb, "pmos", 20, 0.5, 1)
rail(xr1, "s", xr1["right"] + 1.0)
rail(xr1, "d", xr1["right"] + 2.0)
row_top = xm1["top"]
trunk(x - 1.0, xm1["rails"]["s"], row_top + 3.0)
trunk(xm1["right"] + 1.0, xm1["rails"]["d"], row_top + 3.0)
trunk(xr1["right"] + 1.0, xr1["rails"]["s"], row_top + 3.0)
trunk(xr1["right"] + 2.0, xr1["rails"]["d"], row_top + 3.0)
stub("vdd", x - 1.0, row_top + 3.0, "a")
stub("fold", xm1["right"] + 1.0, row_top + 3.0, "a")
stub("vdd", xr1["right"] + 1.0, row_top + 3.0, "a")
stub("replica_drain", xr1["right"] + 2.0, row_top + 3.0, "a")
gate_x = (xm1["bar"][0] + xm1["bar"][2]) / 2
stub("in", gate_x, xm1["bar"][3] - 0.25, "a")
xr1_gate = (xr1["bar"][0] + xr1["bar"][2]) / 2
stub("in_replica", xr1_gate, xr1["bar"][3] - 0.25, "a")
n1 = (x - 2.5, xm1["bottom"] - 1.5, xr1["right"] + 3.5, row_top + 1.5)
ring(*n1, "n", pins=[("vdd", x + 3.0, "a")])
p1 = (n1[0] - 2.0, n1[1] - 2.0, n1[2] + 2.0, n1[3] + 2.0)
ring(*p1, "p", pins=[("vss", x + 6.0, "a")])

# bootstrap capacitor, mirrored so that its terminals leave upwards
x = p1[2] + 4.0
unit = 11
mirror[0] = (4 * unit + 3 * 3.0 + 3.0 + yb - 3.0) / 2
x = mim_array(x, 0.0, unit, *CBOOT_PLATES, side="a", columns=4)
mirror[0] = None

# output cascode, one row
x = x + 4.0
xm3 = mos_row(x, yb, "nmos", 10, 1, 5)
rail(xm3, "s", x - 1.0)
rail(xm3, "d", xm3["right"] + 1.0)
trunk(x - 1.0, xm3["rails"]["s"], xm3["top"] + 3.0)
trunk(xm3["right"] + 1.0, xm3["rails"]["d"], xm3["top"] + 3.0)
stub("fold", x - 1.0, xm3["top"] + 3.0, "a")
stub("amp_out", xm3["right"] + 1.0, xm3["top"] + 3.0, "a")
stub("ncas", (xm3["bar"][0] + xm3["bar"][2]) / 2, xm3["bar"][3] - 0.25, "a")
p3 = (x - 2.5, xm3["bottom"] - 1.5, xm3["right"] + 2.5, xm3["top"] + 1.5)
ring(*p3, "p", pins=[("vss", x + 2.0, "a")])


# load, groups of two mirrored rows, their well rings abutting
n5 = (0, 0, p3[2] + 2.5)
for group in range(LOAD[0]):
    x = n5[2] + 2.5
    n5 = centroid_group(x, yb, "pmos", 20, 4, *LOAD[1:], "amp_out", "pbias", "vdd")
    ring(*n5, "n", pins=[("vdd", x + 2.0, "a")])

# fold sink, five rows of five fingers
x = n5[2] + 4.0
p2 = centroid_group(x, yb, "nmos", 4, 4, 5, 5, "fold", "nsink", "fold_source")
ring(*p2, "p", pins=[("vss", x + 2.0, "a")])

# degeneration resistor
x = p2[2] + 5.0
poly_resistor(x, yb, 25, 61, "fold_source", "vss")
x = x + 61 + 8.0

# dominant-pole capacitor
for name, size, net in COMPENSATION_CAPS:
    x = single_mim(x, yb, size, "amp_out", net) + 5.0

# bias filters
for name, size, net in FILTER_CAPS:
    x = single_mim(x, yb, size, net, "vss") + 5.0

# tail of the restoring path and the range devices, hung from the top of row A
names = [device[0] for device in SMALL_DEVICES]
leading = names.index(RING_AFTER) + 1
tail = names.index(ROW_A_FROM)
mirror[0] = max(s[2] for s in stubs if s[3] == "a")
row_b_from = [device[0] for device in RANGE_DEVICES].index(RANGE_ROW_B_FROM)
x = small_devices(x, mirror[0], SMALL_DEVICES[tail:] + RANGE_DEVICES[:row_b_from], side="a")
mirror[0] = None

# channel above row A
row_a_top = max(s[2] for s in stubs if s[3] == "a") + 2.0
track_y = {}
y = row_a_top
for net in TRACKS:
    width = WIDE_TRACKS.get(net, 0.4)
    clearance = TRACK_CLEARANCE.get(net, 0.0)
    y += clearance
    track_y[net] = (y + width / 2, width)
    y += width + 0.5 + clearance
row_b = y + 2.0

# row B, above the channel

# feedback array and bank switches
collector, slot_y, unit_y = cf_array(2.0, row_b + 4.0)
x = bank_switches(max(collector.values()) + 1.5, collector, slot_y, unit_y) + 3.0

# switches and the matched pairs
x = small_devices(x, row_b, SMALL_DEVICES[:leading]) + 1.0

# Mf ring
ring_x1 = x
x += 2.0
for name, kind, w, l, nf, drain, gate, source, body in MF_DEVICES:
    for finger in range(nf):
        x = small_device(x, row_b + 1.5, kind, w / nf, l, drain, gate, source, body, tap=False) + 3.0
tallest = max(w / nf for name, kind, w, l, nf, *nets in MF_DEVICES)
mf_ring = (ring_x1, row_b + 1.0, x, row_b + tallest + 7.0)
ring(*mf_ring, "p", pins=[("vss", ring_x1 + 1.0, "b")])
x += 4.0

# restoring path, one slot per finger
right_end = small_devices(x, row_b, SMALL_DEVICES[leading:tail])

# damping capacitor above the right end of row B
mim_row(right_end, mf_ring[3] + 4.0, *DAMPING_CAP)

# rest of the decoder
small_devices(right_end + 1.0, row_b, RANGE_DEVICES[row_b_from:])

# channel tracks with the stubs that land on them
for net in TRACKS:
    xs = [s[1] for s in stubs if s[0] == net]
    if not xs:
        continue
    y, width = track_y[net]
    left = min(xs) - 1.0
    if net in PORTS:
        label("met2", net, left + 0.5, y, size=min(width, 0.4))
    box("met2", left, y - width / 2, max(xs) + 1.0, y + width / 2)

for net, x, y, side, width in stubs:
    ty = track_y[net][0]
    if side == "a":
        box("met1", x - width / 2, y, x + width / 2, ty + 0.2)
        box("via1", x - 0.075, ty - 0.075, x + 0.075, ty + 0.075)
    else:
        box("met3", x - width / 2, ty - 0.2, x + width / 2, y)
        box("via2", x - 0.1, ty - 0.1, x + 0.1, ty + 0.1)

# stubs of different nets must not share a column where they overlap in height
for i, (net, x, y, side, width) in enumerate(stubs):
    for other, x2, y2, side2, width2 in stubs[i + 1:]:
        if net == other or side != side2 or abs(x - x2) >= (width + width2) / 2 + 0.3:
            continue
        span = sorted((y, track_y[net][0]))
        span2 = sorted((y2, track_y[other][0]))
        if span[0] < span2[1] and span2[0] < span[1]:
            sys.exit(f"stubs of {net} and {other} collide at x = {x:.2f}")

# everything is 5 V
bounds = top.bbox()
box("hvi", bounds.left * 0.001 - 1.0, bounds.bottom * 0.001 - 1.0, bounds.right * 0.001 + 1.0, bounds.top * 0.001 + 1.0)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/csa.gds")
