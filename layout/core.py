#!/usr/bin/env python3
# ============================================================================
# core.py -- layout of the op-amp and trim DAC core
# ============================================================================
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db        # noqa: E402
import sg13g2_pycell_lib       # noqa: E402,F401  registers SG13_dev

# ----------------------------------------------------------------------------
# design rules (um)
# ----------------------------------------------------------------------------
CNT_A  = 0.16    # Cnt.a, contact size
CNT_D  = 0.10    # Cnt.d is 0.07, poly around a gate contact
CNT_E  = 0.24    # Cnt.e is 0.14, gate contact to Activ
GAT_D  = 0.10    # Gat.d is 0.07, gate strap to Activ
M1_B   = 0.20    # M1.b is 0.18, gate strap to the source and drain strips
M1_C1  = 0.05    # M1.c1, Metal1 endcap over a contact
VIA_A  = 0.19    # V1.a to V4.a, via size
PAD    = 0.40    # via with 0.105 around (V*.c1), and the area of M2.d to M4.d alone
TV1_A  = 0.42    # TV1.a, TopVia1 size
TV1_C  = 0.10    # TV1.c, Metal5 around TopVia1
TM1_A  = 1.64    # TM1.a, TopMetal1 width
NW_B1  = 1.80    # NW.b1, PWell between wells of two nets
PSD_C  = 0.40    # pSD.i1, pSD around a thick-oxide PMOS gate, as the PCell draws it

# PCell geometry of pmosHV and nmosHV
SD     = 0.30    # source and drain Activ
SD_GAP = 0.04    # gate to source and drain Activ

STRAP  = 2 * (CNT_E - M1_B) + CNT_A      # Metal1 over a row of gate contacts
COVER  = CNT_A / 2 + M1_C1               # Metal1 beyond a contact's centre

LAYER = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "psd": (14, 0), "tgo": (44, 0),
         "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0),
         "via1": (19, 0), "via2": (29, 0), "via3": (49, 0), "via4": (66, 0), "topvia1": (125, 0)}
LABEL = 25

# ----------------------------------------------------------------------------
# matching patterns
# ----------------------------------------------------------------------------
# d is a dummy. Pair rows from the bottom up: A is XM1 (INN), B is XM2 (INP),
# each 4 devices of 50/1.
# Mirror: A is XM3 (diode), B is XM4, each 2 devices of 4/1.
PAIR   = ["dABBAd",
          "dBAABd"]
MIRROR = "dABBAd"

# Trim units by group (5 is the MSB group, 0 the LSB unit, H the half cell),
# from the top row down, inside a ring of dummies. Every group is symmetric
# about the centre. The half cell and G0 take the diagonal of the four centre
# places that G1 leaves. No place lies nearer the centroid, so a linear
# gradient moves the half cell from half of the mean unit only by the gradient
# across half a place, and the rounding step stays half an LSB.
ARRAY  = ["54555545",
          "55544555",
          "45233254",
          "54310345",
          "543H1345",
          "45233254",
          "55544555",
          "54555545"]
GROUPS = "543210H"

# ----------------------------------------------------------------------------
# drawing
# ----------------------------------------------------------------------------
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYER[layer])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hwire(layer, y, x1, x2, width=0.3):
    box(layer, x1, y - width / 2, x2, y + width / 2)


def vwire(layer, x, y1, y2, width=0.3):
    box(layer, x - width / 2, y1, x + width / 2, y2)


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(x, y, lower, upper):
    """Vias from Metal lower to Metal upper at one point."""
    for metal in range(lower, upper + 1):
        square(f"m{metal}", x, y, PAD)
    for metal in range(lower, upper):
        square(f"via{metal}", x, y, VIA_A)


def label(layer, text, x, y):
    top.shapes(layout.layer(LAYER[layer][0], LABEL)).insert(db.DText(text, x, y))


def place(name, params, x, y, turn=0):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, turn, False, x, y)))


class Mos:
    """A finger device as the PCell draws it, its Activ's lower left at (x, y)."""

    def __init__(self, kind, w, l, ng, x, y):
        place(kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng}, x, y)
        self.l, self.y, self.top = l, y, y + w / ng
        pitch = l + SD + 2 * SD_GAP
        self.strips = [x + SD / 2 + i * pitch for i in range(ng + 1)]
        self.gates = [x + SD + SD_GAP + l / 2 + i * pitch for i in range(ng)]
        self.right = x + SD + ng * pitch

    def gate(self, fingers=None, side=1):
        """Poly strap with contacts over the fingers, above (1) or below (-1); returns the Metal1 strap's y."""
        centres = [self.gates[i] for i in (fingers or range(len(self.gates)))]
        edge = self.top if side > 0 else self.y
        box("poly", centres[0] - self.l / 2, edge + side * GAT_D, centres[-1] + self.l / 2, edge + side * (GAT_D + 0.4))
        for x in centres:
            box("cont", x - CNT_A / 2, edge + side * CNT_E, x + CNT_A / 2, edge + side * (CNT_E + CNT_A))
        strap = edge + side * (CNT_E + CNT_A / 2)
        hwire("m1", strap, centres[0] - COVER, centres[-1] + COVER, STRAP)
        return strap

    def tap_gate(self, strap, x, y):
        """Metal1 from the gate strap at x to a via at height y."""
        vwire("m1", x, strap, y)
        via(x, y, 1, 2)

    def tie(self, strap, strip):
        """Gate strap joined to a source or drain strip (dummies and diodes)."""
        x = self.strips[strip]
        hwire("m1", strap, min(x, self.gates[0]) - COVER, max(x, self.gates[-1]) + COVER, STRAP)
        end = self.top - 0.1 if strap > self.top else self.y + 0.1
        vwire("m1", x, min(end, strap), max(end, strap), 0.16)

    def join(self, strips, y):
        for i in strips:
            via(self.strips[i], y, 1, 2)


def well(x1, y1, x2, y2):
    box("nwell", x1, y1, x2, y2)


def ntap(x, y, height):
    # The kit's deck wants its buried layer 1 um wide (NBL.a), so the tap is too.
    place("ntap1", {"w": "1u", "l": f"{height}u"}, x, y)


def ptap(x, y, height):
    place("ptap1", {"w": "1u", "l": f"{height}u"}, x, y)


def well_taps(left, right, y, height, rail):
    """N-well taps at both ends of a PMOS row, joined by a Metal2 rail at height rail."""
    ntap(left, y, height)
    ntap(right, y, height)
    hwire("m2", rail, left + 0.35, right + 0.65, 0.4)
    via(left + 0.5, rail, 1, 2)
    via(right + 0.5, rail, 1, 2)


# ----------------------------------------------------------------------------
# floorplan (um)
# ----------------------------------------------------------------------------
# The channel runs along the bottom. The trim DAC's switches and unit array
# stand on it at the left, and the op-amp is stacked on it at the right: tail,
# input pair, mirror, second stage, and the Miller capacitor on top. TRIMA and
# TRIMB rise from the channel side by side in a spine between the two halves.
CHANNEL   = {"VSS": 0.0, "VDD": 0.8, "TRIMA": 1.6, "TRIMB": 2.4, "PBIAS": 3.2, "PCAS": 4.0}
CHANNEL_X = (-2.5, 90.5)
SPINE     = {"TRIMA": 51.9, "TRIMB": 52.5}
SWITCH_Y  = 9.8
ARRAY_X, ARRAY_Y = 0.0, 18.3
SLOT_W, SLOT_H = 5.0, 9.0

TAIL_AT   = (59.5, 5.5)                               # left tap, well in line with the pair's at the right
PAIR_AT   = (54.0, TAIL_AT[1] + 14.5 + NW_B1 + 0.1)   # left tap of the lower row, wells NW.b1 apart
MIRROR_AT = (54.0, 52.4)                              # left substrate tap
STAGE_AT  = (62.5, 58.9)                              # driver
CAP_AT    = (55.4, 75.9)


def drop(x, y, net, lower=2):
    """Metal3 from a point down to the channel line of net."""
    via(x, y, lower, 3)
    vwire("m3", x, y, CHANNEL[net])
    via(x, CHANNEL[net], 3, 4)


def channel():
    """Metal4 lines along the bottom, and the spine of TRIMA and TRIMB on Metal3."""
    for net, y in CHANNEL.items():
        if net not in SPINE:
            hwire("m4", y, *CHANNEL_X, 0.4)
            label("m4", net, 30.0, y)
    # up to the resistor's lower contact and the mirror's TRIMB line
    tops = {"TRIMA": CAP_AT[1] - 0.28, "TRIMB": MIRROR_AT[1] + 4.9}
    for net, x in SPINE.items():
        vwire("m3", x, CHANNEL[net], tops[net])
        via(x, CHANNEL[net], 3, 4)
        label("m3", net, x, CHANNEL["PCAS"] + 1.0)


# ----------------------------------------------------------------------------
# op-amp
# ----------------------------------------------------------------------------
PAIR_ROW = 15.8


def tail(x, y):
    """XM5 100/2 and its cascode XM5C 50/1 in the VDD well; returns where TAIL leaves it."""
    well(x - 1.0, y - 1.0, x + 32.1, y + 13.5)
    well_taps(x, x + 30.3, y, 12.5, y + 2.0)
    source = Mos("pmosHV", 100, 2, 8, x + 2.5, y)
    cascode = Mos("pmosHV", 50, 1, 4, x + 23.0, y)

    source.join(range(0, 9, 2), y + 2.0)
    drop(x + 0.5, y + 2.0, "VDD")

    hwire("m2", y + 6.25, source.strips[1], cascode.strips[4], 0.4)
    source.join(range(1, 8, 2), y + 6.25)
    cascode.join(range(0, 5, 2), y + 6.25)

    hwire("m2", y + 10.5, cascode.strips[1], x + 31.75, 0.4)
    cascode.join([1, 3], y + 10.5)

    source.tap_gate(source.gate(), source.gates[4], y + 13.4)
    drop(source.gates[4], y + 13.4, "PBIAS")
    cascode.tap_gate(cascode.gate(), cascode.gates[2], y + 13.4)
    drop(cascode.gates[2], y + 13.4, "PCAS")
    return x + 31.6, y + 10.5


def pair(x, y, tail):
    """Input pair, two common-centroid rows in their own well at TAIL."""
    well(x - 1.0, y - 1.0, x + 37.6, y + PAIR_ROW + 13.5)
    joins = {"TRIMA": SPINE["TRIMA"], "TRIMB": SPINE["TRIMB"], "TAIL": tail[0], "INP": x + 38.1, "INN": x + 38.7}
    for row, pattern in enumerate(PAIR):
        base = y + PAIR_ROW * row
        ntap(x, base, 12.5)
        ntap(x + 35.6, base, 12.5)
        lines = {"TAIL": base + 2.0, "TRIMB": base + 6.25, "TRIMA": base + 10.5, "INN": base + 13.4, "INP": base + 14.2}
        hwire("m2", lines["TAIL"], x + 0.35, joins["TAIL"] + 0.15, 0.4)
        via(x + 0.5, lines["TAIL"], 1, 2)
        via(x + 36.1, lines["TAIL"], 1, 2)
        for net in ("TRIMB", "TRIMA"):
            hwire("m2", lines[net], joins[net] - 0.15, x + 34.5, 0.4)
        for net in ("INN", "INP"):
            hwire("m2", lines[net], x + 2.0, joins[net] + 0.15)
        place_x = x + 2.5
        for side in pattern:
            if side == "d":
                device = Mos("pmosHV", 12.5, 1, 1, place_x, base)
                device.tie(device.gate(), 0)
                device.join([0, 1], lines["TAIL"])
            else:
                device = Mos("pmosHV", 50, 1, 4, place_x, base)
                device.join([0, 2, 4], lines["TAIL"])
                drain = "TRIMB" if side == "A" else "TRIMA"
                device.join([1, 3], lines[drain])
                gate = "INN" if side == "A" else "INP"
                device.tap_gate(device.gate(), device.gates[1], lines[gate])
            place_x = device.right + 1.0
        for net, xj in joins.items():
            via(xj, lines[net], 2, 3)
    for net in ("INN", "INP"):
        vwire("m3", joins[net], lines[net] - PAIR_ROW, lines[net])
    via(tail[0], tail[1], 2, 3)
    vwire("m3", tail[0], tail[1], lines["TAIL"])
    label("m2", "INN", x + 5.0, y + 13.4)
    label("m2", "INP", x + 5.0, y + 14.2)


def mirror(x, y):
    """NMOS load mirror, one common-centroid row between substrate ties; returns its VSS drop."""
    ptap(x, y, 4)
    ptap(x + 18.0, y, 4)
    hwire("m2", y + 1.0, x + 0.35, x + 18.65, 0.4)
    hwire("m2", y + 3.0, SPINE["TRIMA"] - 0.2, x + 14.0, 0.4)
    hwire("m2", y + 4.9, SPINE["TRIMB"] - 0.15, x + 14.0)
    via(x + 0.5, y + 1.0, 1, 2)
    via(x + 18.5, y + 1.0, 1, 2)
    place_x = x + 1.5
    for side in MIRROR:
        device = Mos("nmosHV", 4, 1, 1, place_x, y)
        strap = device.gate()
        if side == "d":
            device.tie(strap, 0)
            device.join([0, 1], y + 1.0)
        else:
            device.join([0], y + 1.0)
            if side == "A":
                device.tie(strap, 1)
            else:
                device.join([1], y + 3.0)
            device.tap_gate(strap, device.gates[0], y + 4.9)
        place_x = device.right + 1.0
    via(SPINE["TRIMA"], y + 3.0, 2, 3)
    via(SPINE["TRIMB"], y + 4.9, 2, 3)
    drop(x + 5.2, y + 1.0, "VSS")
    return x + 5.2, y + 1.0


def second_stage(x, y, vss):
    """XM6 48/1 and its current source XM7 135/1; returns where OUT leaves it."""
    driver = Mos("nmosHV", 48, 1, 4, x, y)
    hwire("m2", y + 2.0, vss[0] - 0.15, driver.strips[4], 0.4)
    driver.join([0, 2, 4], y + 2.0)
    via(vss[0], y + 2.0, 2, 3)
    vwire("m3", vss[0], vss[1], y + 2.0)
    driver.tap_gate(driver.gate(), driver.gates[2], y + 12.9)
    hwire("m2", y + 12.9, SPINE["TRIMA"] - 0.15, driver.gates[2])
    via(SPINE["TRIMA"], y + 12.9, 2, 3)

    well(x + 7.5, y - 1.0, x + 29.1, y + 15.0)
    well_taps(x + 9.0, x + 27.1, y, 13.5, y + 10.0)
    load = Mos("pmosHV", 135, 1, 10, x + 11.5, y)
    load.join(range(0, 11, 2), y + 10.0)
    drop(x + 27.6, y + 10.0, "VDD")
    load.tap_gate(load.gate(), load.gates[5], y + 14.4)
    drop(load.gates[5], y + 14.4, "PBIAS")

    hwire("m2", y + 6.0, driver.strips[1], load.strips[9], 0.4)
    driver.join([1, 3], y + 6.0)
    load.join(range(1, 10, 2), y + 6.0)
    label("m2", "OUT", x + 8.0, y + 6.0)
    return x + 21.0, y + 6.0


def compensation(x, y, out):
    """Nulling resistor at the top of the TRIMA spine, Miller capacitor over the second stage."""
    contact = SPINE["TRIMA"]
    place("rppd", {"w": "1u", "l": "8u"}, contact - 0.5, y)
    via(contact, y - 0.28, 1, 3)

    # top plate (NZ) on TopMetal1, reached from the resistor through a Metal5 island
    via(contact, y + 8.28, 1, 5)
    square("m5", contact, y + 8.28, TV1_A + 2 * TV1_C)
    square("topvia1", contact, y + 8.28, TV1_A)
    square("tm1", contact, y + 8.28, TM1_A)
    hwire("tm1", y + 8.28, contact, x + 1.0, TM1_A)
    place("cmim", {"w": "33u", "l": "33u"}, x, y)

    # bottom plate (OUT) on Metal5, from the output line
    via(out[0], out[1], 2, 3)
    vwire("m3", out[0], out[1], y - 1.2)
    via(out[0], y - 1.2, 3, 5)
    vwire("m5", out[0], y - 1.2, y, 0.6)


# ----------------------------------------------------------------------------
# trim DAC
# ----------------------------------------------------------------------------
UNIT_X, HALF_X = 1.3, 2.9              # Activ of the unit, second source of the half cell
TAP_Y, CASCODE_Y, SOURCE_Y = 0.5, 2.3, 3.9
PDAC_X, PCAS_X = 0.35, 4.65            # gate lines, Metal1
TRACK_X = dict(zip(GROUPS, (0.65, 1.25, 1.85, 2.45, 3.05, 3.65, 4.25)))
BUS_Y = {group: ARRAY_Y - 1.2 - 0.6 * i for i, group in enumerate(GROUPS)}
OUTPUT_Y = CASCODE_Y + 0.15            # centre of the cascode's drain strip


def upright(x, y, l):
    """A 1 um wide PMOS turned so that its current runs up, Activ lower left at (x, y); returns its height."""
    place("pmosHV", {"w": "1u", "l": f"{l}u"}, x + 1.0, y, 90)
    return l + 2 * (SD + SD_GAP)


def side_contact(x, y, l, side, reach):
    """Gate contact beside an upright device at x, gate centre y, Metal1 on to x = reach."""
    edge = x if side < 0 else x + 1.0
    contact = edge + side * (CNT_E + CNT_D + CNT_A / 2)
    box("poly", edge - side * CNT_D, y - l / 2, contact + side * (CNT_A / 2 + CNT_D), y + l / 2)
    square("cont", contact, y, CNT_A)
    hwire("m1", y, min(contact - COVER, reach), max(contact + COVER, reach))


def slot(x, y, kind):
    """One place of the array: a unit (source under cascode), a dummy or the half cell."""
    ux = x + UNIT_X
    mid = ux + 0.5
    ntap(ux, y + TAP_Y, 1)
    via(mid, y + TAP_Y + 0.5, 1, 2)

    # Dummies have their gates on VDD too, so that LVS drops them as shorted.
    height = upright(ux, y + SOURCE_Y, 4)
    side_contact(ux, y + SOURCE_Y + SD + SD_GAP + 2.0, 4, -1, mid if kind == "d" else x + PDAC_X - 0.15)
    top_strip = y + SOURCE_Y + height - 0.15
    bottom_strip = y + SOURCE_Y + 0.15

    if kind == "H":
        # VDD, first source, h1 along the top, second source, h2, cascode
        hx = x + HALF_X
        upright(hx, y + SOURCE_Y, 4)
        box("poly", ux + 1.1, y + SOURCE_Y + 0.34, hx - 0.1, y + SOURCE_Y + 4.34)
        hwire("m1", top_strip, ux, hx + 1.0, 0.16)
        vwire("m1", mid, y + TAP_Y + 0.5, bottom_strip + 0.08, 0.4)
        cascode_x = hx
    else:
        vwire("m1", mid, top_strip - 0.08, y + SLOT_H + TAP_Y + 0.5, 0.4)
        cascode_x = ux

    cascode_h = upright(cascode_x, y + CASCODE_Y, 0.5)
    side_contact(cascode_x, y + CASCODE_Y + SD + SD_GAP + 0.25, 0.5, 1, mid if kind == "d" else x + PCAS_X + 0.15)
    vwire("m1", cascode_x + 0.5, y + CASCODE_Y + cascode_h - 0.23, y + SOURCE_Y + 0.23, 0.4)
    box("psd", ux - PSD_C, y + CASCODE_Y - 0.18, (hx if kind == "H" else ux) + 1.0 + PSD_C, y + SOURCE_Y + height + 0.18)

    if kind == "d":
        vwire("m1", mid, y + CASCODE_Y + 0.07, top_strip + 0.08, 0.4)
        return None
    out_x = cascode_x + 0.5
    via(out_x, y + OUTPUT_Y, 1, 2)
    hwire("m2", y + OUTPUT_Y, min(out_x, x + TRACK_X[kind]) - PAD / 2, max(out_x, x + TRACK_X[kind]) + PAD / 2, PAD)
    via(x + TRACK_X[kind], y + OUTPUT_Y, 2, 3)
    return y + OUTPUT_Y


def unit_array():
    """63 units and the half cell as ARRAY lays them out, in a ring of dummies."""
    columns, rows = len(ARRAY[0]) + 2, len(ARRAY) + 2
    width, height = columns * SLOT_W, rows * SLOT_H
    well(ARRAY_X, SWITCH_Y - 5.0, ARRAY_X + width, ARRAY_Y + height + 2.2)
    box("tgo", ARRAY_X, SWITCH_Y - 5.0, ARRAY_X + width, ARRAY_Y + height + 2.2)
    tracks = {}
    for row in range(rows):
        for column in range(columns):
            inside = 0 < row < rows - 1 and 0 < column < columns - 1
            kind = ARRAY[rows - 2 - row][column - 1] if inside else "d"
            x, y = ARRAY_X + column * SLOT_W, ARRAY_Y + row * SLOT_H
            stub = slot(x, y, kind)
            if stub is not None:
                key = (kind, x + TRACK_X[kind])
                tracks[key] = max(tracks.get(key, stub), stub)

    # the row of taps over the top dummies
    for column in range(columns):
        ntap(ARRAY_X + column * SLOT_W + UNIT_X, ARRAY_Y + height + TAP_Y, 1)
        via(ARRAY_X + column * SLOT_W + UNIT_X + 0.5, ARRAY_Y + height + TAP_Y + 1.0 - 0.5, 1, 2)

    # supply rows and their bars down to the channel
    for row in range(rows + 1):
        hwire("m2", ARRAY_Y + row * SLOT_H + TAP_Y + 0.5, ARRAY_X - 1.0, ARRAY_X + width + 1.0, 0.8)
    for x in (ARRAY_X - 0.6, ARRAY_X + width + 0.6):
        vwire("m2", x, CHANNEL["VDD"] - 0.4, ARRAY_Y + height + TAP_Y + 0.9, 0.8)
        via(x, CHANNEL["VDD"], 2, 4)

    # gate lines: PDAC gathered along the top, PCAS along the bottom
    pdac_y, pcas_y = ARRAY_Y + height + 2.45, ARRAY_Y - 0.45
    for column in range(columns):
        x = ARRAY_X + column * SLOT_W
        vwire("m1", x + PDAC_X, ARRAY_Y + 0.2, pdac_y + 0.15)
        vwire("m1", x + PCAS_X, pcas_y - 0.15, ARRAY_Y + height)
    hwire("m1", pdac_y, ARRAY_X + PDAC_X - 0.15, ARRAY_X + width - SLOT_W + PDAC_X + 0.15)
    hwire("m1", pcas_y, ARRAY_X - 2.15, ARRAY_X + width - SLOT_W + PCAS_X + 0.15)
    label("m1", "PDAC", ARRAY_X + width / 2, pdac_y)
    drop(ARRAY_X - 2.0, pcas_y, "PCAS", 1)

    # group tracks down to their buses
    for (group, x), y in tracks.items():
        vwire("m3", x, BUS_Y[group], y)
        via(x, BUS_Y[group], 3, 4)
    return tracks


def switches(tracks):
    """Steering pairs (to the bus or VSS) for each group, and the sign pair."""
    y = SWITCH_Y
    gates = {"5": ("BB5", "B5"), "4": ("BB4", "B4"), "3": ("BB3", "B3"), "2": ("BB2", "B2"),
             "1": ("BB1", "B1"), "0": ("BB0", "B0"), "H": ("HB", "H"), "S": ("SB", "S")}
    # Each middle strip sits in the gap between two columns of group tracks.
    places = [ARRAY_X + SLOT_W * (i + 1) + 4.02 for i in range(len(gates))]
    for x, group in zip(places, gates):
        sign = group == "S"
        device = Mos("pmosHV", 4 if sign else 2, 0.4, 2, x, y)
        high, low = gates[group]
        device.tap_gate(device.gate([0], 1), device.gates[0], y + 2.8)
        label("m2", high, device.gates[0], y + 2.8)
        device.tap_gate(device.gate([1], -1), device.gates[1], y - 2.0)
        label("m2", low, device.gates[1], y - 2.0)
        ntap(x - 2.5, y - 4.0, 1)
        via(x - 2.0, y - 3.5, 1, 2)
        if sign:
            middle = y + 1.0
            via(device.strips[1], middle, 1, 2)
            vwire("m2", device.strips[1], y - 1.0, middle)
            for strip, net in ((0, "TRIMA"), (2, "TRIMB")):
                via(device.strips[strip], middle, 1, 2)
                drop(device.strips[strip], middle, net)
                hwire("m4", CHANNEL[net], device.strips[strip] - 0.2, SPINE[net] + 0.2, 0.4)
            continue
        vwire("m1", device.strips[0], y - 1.0, y + 0.5, 0.16)
        via(device.strips[0], y - 1.0, 1, 2)
        vwire("m1", device.strips[2], y + 0.5, y + 2.0, 0.16)
        via(device.strips[2], y + 2.0, 1, 2)
        via(device.strips[1], y + 0.5, 1, 3)
        vwire("m3", device.strips[1], y + 0.5, BUS_Y[group])
        via(device.strips[1], BUS_Y[group], 3, 4)
        reach = [x for g, x in tracks if g == group] + [device.strips[1]]
        hwire("m4", BUS_Y[group], min(reach) - 0.15, max(reach) + 0.15)
    ntap(places[-1] + 3.0, y - 4.0, 1)
    via(places[-1] + 3.5, y - 3.5, 1, 2)

    hwire("m2", y - 1.0, places[0], places[-1] + 1.2)
    hwire("m2", y + 2.0, ARRAY_X + 1.85, places[-2] + 1.86)
    drop(ARRAY_X + 2.0, y + 2.0, "VSS")
    hwire("m2", y - 3.5, ARRAY_X - 1.0, ARRAY_X + len(ARRAY[0]) * SLOT_W + 2 * SLOT_W + 1.0, 0.8)


# ----------------------------------------------------------------------------
# core
# ----------------------------------------------------------------------------
box("tgo", 53.0, 4.5, 91.6, 73.9)
channel()
pair(*PAIR_AT, tail(*TAIL_AT))
compensation(*CAP_AT, second_stage(*STAGE_AT, mirror(*MIRROR_AT)))
switches(unit_array())

out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
layout.write(out)
