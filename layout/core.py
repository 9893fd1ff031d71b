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
TV1_D  = 0.42    # TV1.d, TopMetal1 around TopVia1
TM1_A  = 1.64    # TM1.a, TopMetal1 width
MIM_C  = 0.60    # MIM.c, Metal5 around MIM
NW_B1  = 1.80    # NW.b1, PWell between wells of two nets
PSD_C  = 0.40    # pSD.i1, pSD around a thick-oxide PMOS gate, as the PCell draws it

# PCell geometry of pmosHV and nmosHV
SD     = 0.30    # source and drain Activ
SD_GAP = 0.04    # gate to source and drain Activ

STRAP  = 2 * (CNT_E - M1_B) + CNT_A      # Metal1 over a row of gate contacts
COVER  = CNT_A / 2 + M1_C1               # Metal1 beyond a contact's centre
POLY_PAD = CNT_A + 2 * CNT_D             # poly around a lone gate contact
VIA_PITCH = 0.6                          # vias along a wide line

LAYER = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "psd": (14, 0), "tgo": (44, 0),
         "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0),
         "via1": (19, 0), "via2": (29, 0), "via3": (49, 0), "via4": (66, 0), "topvia1": (125, 0)}
LABEL = 25

# ----------------------------------------------------------------------------
# matching patterns
# ----------------------------------------------------------------------------
# d is a dummy. Pair rows from the bottom up: A is XM1 (INN), B is XM2 (INP),
# each 4 devices of 50/1.
# Mirror: A is XM3 (diode), B is XM4, each 2 upright devices of 4/6.
PAIR   = ["dABBAd",
          "dBAABd"]
MIRROR = "dABBAd"

# Miller capacitor units from the top down: Z on NZ (XCF1, XCF2), A on NA
# (XCA), B on NB (XCB1 to XCB3), between two dummy strips, so that every unit
# has a MIM edge at the same distance above and below it.
CAPS   = "dZZABBBd"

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


def via_row(x1, x2, y, lower, upper):
    """Vias along a wide line, from x1 to x2."""
    for i in range(int((x2 - x1 - PAD) / VIA_PITCH) + 1):
        via(x1 + PAD / 2 + i * VIA_PITCH, y, lower, upper)


# ----------------------------------------------------------------------------
# floorplan (um)
# ----------------------------------------------------------------------------
# The channel runs along the bottom. The trim DAC's switches and unit array
# stand on it at the left, and the op-amp is stacked on it in the middle: tail,
# input pair, mirror, second stage, and a band of part and hold switches on
# top. The Miller capacitor stands in its own column at the right. TRIMA and
# TRIMB rise from the channel side by side in a spine between the DAC and the
# op-amp. The second stage takes VSS and VDD on their own wide drops, VSS at
# the left of the op-amp and VDD in the gap before the capacitor column,
# beside the four gate lines of the Cc switches. XM7C's bias sits in a row
# above the switch band, and its 1 pF stands on top of the capacitor column.
CHANNEL   = {"VSS": -2.4, "VDD": 0.0, "TRIMA": 1.6, "TRIMB": 2.4, "PBIAS": 3.2, "PCAS": 4.0,
             "TB40": -4.0, "TB20": -4.8, "T40": -5.6, "T20": -6.4}
SUPPLY_W  = 2.0                                       # VSS and VDD lines of the channel
CHANNEL_X = (-2.5, 119.9)
SPINE     = {"TRIMA": 51.9, "TRIMB": 52.5}
SWITCH_Y  = 9.8
ARRAY_X, ARRAY_Y = 0.0, 18.3
SLOT_W, SLOT_H = 5.0, 9.0

TAIL_AT   = (59.5, 5.5)                               # left tap, well in line with the pair's at the right
PAIR_AT   = (54.0, TAIL_AT[1] + 14.5 + NW_B1 + 0.1)   # left tap of the lower row, wells NW.b1 apart
MIRROR_AT = (54.0, 53.0)                              # left substrate tap
STAGE_AT  = (60.0, 62.0)                              # XM7
DRIVER_AT = (58.0, 86.75)                             # XM6
HOLD_AT   = (70.0, 106.5)                             # XHA
PART_AT   = (80.0, 112.0)                             # XSA
RES_AT    = (51.4, 104.22)                            # XRZ, top contact on the NZ line
CAP_AT    = (104.6, 6.6)                              # MIM of the lower dummy strip
BIAS_AT   = (61.0, 119.5)                             # XMC2, in line with XMH2 below it
PC7_AT    = (92.7, 104.0)                             # MIM of XCP7, plate in line with the column's at the right
PC7_PAD_X = 90.7                                      # TopVia1 of XCP7's top plate, 2 um out as in the column

# The second stage's 0.9 mA has its own drops, 4 um of Metal3 with Metal4 in
# parallel above the channel (88 mohm/sq each, 1.1 ohm for VSS and 0.8 ohm for
# VDD, under 1 mV), and the channel's supply lines are 2 um wide (1.1 ohm from
# the VDD drop to the right end).
DROP_W    = 4.0
VSS_DROP  = 55.3
VDD_DROP  = 95.6
CONTROL_X = {"TB40": 98.4, "TB20": 99.0, "T40": 99.6, "T20": 100.2}
NODE_X    = {"NB": 101.2, "NA": 101.9, "NZ": 102.6}  # Metal4 lines beside the capacitor column
NZ_Y      = PART_AT[1] + 0.5                          # Metal2 from XRZ along the part switches


def drop(x, y, net, lower=2):
    """Metal3 from a point down to the channel line of net."""
    via(x, y, lower, 3)
    vwire("m3", x, y, CHANNEL[net])
    via(x, CHANNEL[net], 3, 4)


def wide_drop(x, y, net):
    """Metal3 and Metal4 of DROP_W from a Metal2 line at height y down to a channel supply line."""
    left, right = x - DROP_W / 2, x + DROP_W / 2
    above = CHANNEL["PCAS"] + 0.6                     # Metal4 clear of the channel's top line
    vwire("m3", x, CHANNEL[net] - SUPPLY_W / 2 + 0.2, y + 0.5, DROP_W)
    vwire("m4", x, above, y + 0.5, DROP_W)
    via_row(left, right, y, 2, 4)
    via_row(left, right, above + 0.3, 3, 4)
    for row in (-0.5, 0.0, 0.5):
        via_row(left, right, CHANNEL[net] + row, 3, 4)


def channel():
    """Metal4 lines along the bottom, and the spine of TRIMA and TRIMB on Metal3."""
    for net, y in CHANNEL.items():
        if net not in SPINE:
            hwire("m4", y, *CHANNEL_X, SUPPLY_W if net in ("VSS", "VDD") else 0.4)
            label("m4", net, 30.0, y)
    # up to the resistor's lower contact and the mirror's TRIMB line
    tops = {"TRIMA": RES_AT[1] - 0.28, "TRIMB": MIRROR_AT[1] + MIRROR_H - SD / 2}
    for net, x in SPINE.items():
        vwire("m3", x, CHANNEL[net], tops[net])
        via(x, CHANNEL[net], 3, 4)
        label("m3", net, x, CHANNEL["PCAS"] + 1.0)


# ----------------------------------------------------------------------------
# op-amp
# ----------------------------------------------------------------------------
PAIR_ROW = 15.8
MIRROR_W, MIRROR_L = 4, 6
MIRROR_GAP = 1.0                                      # poly contact between devices, Cnt.e to both
MIRROR_H = MIRROR_L + 2 * (SD + SD_GAP)
STAGE_W = 405                                         # XM7 and XM7C, 20 fingers each
CAP_UNIT = 13.4                                       # 0.27 pF, Cc/6
CAP_DUMMY = 3.32                                      # narrowest strip whose TopMetal1 the PCell insets as in a unit
CAP_INSET = 0.4                                       # TopMetal1 inside the MIM, as the PCell draws it
PC7_CAP = 26                                          # XCP7, 1 pF


def tail(x, y):
    """XM5 100/2 and its cascode XM5C 50/1 in the VDD well; returns where TAIL leaves it and the PBIAS drop."""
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
    return (x + 31.6, y + 10.5), source.gates[4]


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


def poly_contact(x, y, *edges):
    """Gate contact at (x, y) on a poly pad that reaches out to the device edges given."""
    reach = [x - POLY_PAD / 2, x + POLY_PAD / 2, *edges]
    box("poly", min(reach), y - POLY_PAD / 2, max(reach), y + POLY_PAD / 2)
    square("cont", x, y, CNT_A)
    square("m1", x, y, CNT_A + 2 * M1_C1)


def mirror(x, y):
    """NMOS load mirror, one common-centroid row of upright devices between substrate ties."""
    pitch = MIRROR_W + MIRROR_GAP
    first = x + 1.0 + MIRROR_GAP
    last = first + len(MIRROR) * pitch - MIRROR_GAP
    ptap(x, y, MIRROR_H)
    ptap(last + MIRROR_GAP, y, MIRROR_H)
    hwire("m1", y - 0.1, x, last + MIRROR_GAP + 1.0, 0.7)

    gate_y, drain_y = y + MIRROR_H / 2, y + MIRROR_H - SD / 2
    lines = {"TRIMB": drain_y, "TRIMA": drain_y + 1.0}
    hwire("m2", lines["TRIMB"], SPINE["TRIMB"] - 0.15, last)
    hwire("m2", lines["TRIMA"], SPINE["TRIMA"] - 0.2, last, 0.4)
    for i, side in enumerate(MIRROR):
        left = first + i * pitch
        upright(left, y, MIRROR_L, "nmosHV", MIRROR_W)
        middle = left + MIRROR_W / 2
        if side == "d":
            # gate and drain to the source bar through the outer gap
            outer = left - MIRROR_GAP / 2 if i == 0 else left + MIRROR_W + MIRROR_GAP / 2
            poly_contact(outer, gate_y, left if i == 0 else left + MIRROR_W)
            vwire("m1", outer, y - 0.1, drain_y + 0.08)
            hwire("m1", drain_y, outer, middle, 0.16)
            continue
        if side == "A":
            via(middle, drain_y, 1, 2)
        else:
            vwire("m1", middle, drain_y, lines["TRIMA"])
            via(middle, lines["TRIMA"], 1, 2)
        if MIRROR[i + 1] != "d":
            # gates bridged to the next device, the contact up to TRIMB
            gap = left + MIRROR_W + MIRROR_GAP / 2
            poly_contact(gap, gate_y, left + MIRROR_W, left + pitch)
            vwire("m1", gap, gate_y - COVER, drain_y)
            via(gap, drain_y, 1, 2)
    via(SPINE["TRIMA"], lines["TRIMA"], 2, 3)
    via(SPINE["TRIMB"], lines["TRIMB"], 2, 3)
    drop(first + 3 * pitch - MIRROR_GAP / 2, y - 0.1, "VSS", 1)


def second_stage(x, y, pbias):
    """XM7 405/1 with the replica source XMH1, and XM7C 405/0.5 over XM7, in one VDD well; returns NH, XM7C and its gate tap."""
    finger = STAGE_W / 20
    source = Mos("pmosHV", STAGE_W, 1, 20, x, y)
    replica = Mos("pmosHV", 2, 2, 1, x - 3.5, y + finger - 2.0)
    right = source.right
    upper = y + finger + 1.5
    cascode = Mos("pmosHV", STAGE_W, 0.5, 20, right - (SD + 20 * (0.5 + SD + 2 * SD_GAP)), upper)

    # well, taps and the VDD drop
    left = cascode.strips[0] - SD / 2
    well(x - 6.5, y - 1.0, right + 3.5, y + finger + 1.0)
    well(left - 3.5, y + finger + 1.0, right + 3.5, upper + finger + 1.0)
    ntap(x - 5.5, y, finger)
    ntap(right + 1.5, y, upper + finger - y)
    ntap(left - 2.5, upper + 1.5, finger - 1.5)
    hwire("m2", upper + finger - 2.5, left - 2.15, right + 2.15, 0.4)
    via(left - 2.0, upper + finger - 2.5, 1, 2)
    via(right + 2.0, upper + finger - 2.5, 1, 2)
    hwire("m2", y + 2.5, x - 5.15, VDD_DROP + DROP_W / 2, 2.0)
    via(x - 5.0, y + 2.5, 1, 2)
    via(right + 2.0, y + 2.5, 1, 2)
    source.join(range(0, 21, 2), y + 2.5)
    wide_drop(VDD_DROP, y + 2.5, "VDD")

    # O7 between the two rows
    o7 = y + finger - 2.0
    hwire("m2", o7, source.strips[1] - 0.2, source.strips[19] + 0.2, 0.6)
    source.join(range(1, 20, 2), o7)
    hwire("m2", upper + 2.0, cascode.strips[0] - 0.2, cascode.strips[20] + 0.2, 0.6)
    cascode.join(range(0, 21, 2), upper + 2.0)
    for i in (2, 10, 16):
        via(cascode.strips[i], o7, 2, 3)
        vwire("m3", cascode.strips[i], o7, upper + 2.0)
        via(cascode.strips[i], upper + 2.0, 2, 3)

    # XM7 on the tail's PBIAS drop, XM7C's gate up to PC7
    strap = source.gate()
    replica.gate()
    hwire("m1", strap, replica.gates[0], source.gates[0], STRAP)
    source.tap_gate(strap, pbias, strap + 0.6)
    drop(pbias, strap + 0.6, "PBIAS")
    cascode_strap = cascode.gate()
    pc7 = (cascode.gates[17], cascode_strap + 0.7)
    cascode.tap_gate(cascode_strap, *pc7)

    # replica source XMH1, from the left tap to NH
    hwire("m1", y + finger - 1.0, x - 5.1, replica.strips[0], 0.3)
    via(replica.strips[1], y + finger - 1.0, 1, 3)
    return (replica.strips[1], y + finger - 1.0), cascode, pc7


def driver(x, y, cascode):
    """XM6 24/1 beside XM7C with a substrate tie and its own VSS drop; returns where OUT leaves for the capacitors."""
    device = Mos("nmosHV", 24, 1, 2, x, y)
    ptap(x - 2.0, y, 4)
    hwire("m2", y + 1.0, VSS_DROP - DROP_W / 2, device.strips[2] + 0.2, 1.0)
    device.join([0, 2], y + 1.0)
    via(x - 1.5, y + 1.0, 1, 2)
    wide_drop(VSS_DROP, y + 1.0, "VSS")

    strap = device.gate()
    via(device.gates[0], strap, 1, 2)
    hwire("m2", strap, SPINE["TRIMA"] - 0.15, device.gates[0])
    via(SPINE["TRIMA"], strap, 2, 3)

    # OUT with the drains of XM7C, up to Metal5 for the capacitor column. Its
    # Metal5 line must run between the NZ units' via pads at their mid-heights,
    # or it shorts OUT to NZ.
    out_y = y + 6.0
    hwire("m2", out_y, device.strips[1] - 0.2, cascode.strips[19] + 0.2, 0.6)
    device.join([1], out_y)
    cascode.join(range(1, 20, 2), out_y)
    label("m2", "OUT", device.strips[1] + 2.0, out_y)
    via(cascode.strips[15], out_y, 2, 5)
    return cascode.strips[15], out_y


def resistor():
    """Nulling resistor XRZ at the top of the TRIMA spine, its upper contact on the NZ line."""
    x, y = RES_AT
    contact = SPINE["TRIMA"]
    place("rppd", {"w": "1u", "l": "8u"}, x, y)
    via(contact, y - 0.28, 1, 3)
    via(contact, y + 8.28, 1, 2)
    hwire("m2", NZ_Y, contact - 0.2, NODE_X["NZ"] + 0.2, 0.4)


def holds(x, y, nh, nodes):
    """Hold switches XHA, XHB1 and XHB2 of 0.3/20 in rows, NH at their left ends, and the replica diode XMH2."""
    gates = {}
    rows = []
    for row, gate in enumerate(("T40", "T40", "T20")):
        device = Mos("nmosHV", 0.3, 20, 1, x, y + 1.6 * row)
        strap = device.gate()
        via(device.gates[0], strap, 1, 2)
        hwire("m2", strap, device.gates[0], CONTROL_X[gate] + 0.15)
        gates.setdefault(gate, []).append(strap)
        rows.append(device)
    end = rows[0].strips[1]

    # NA from XHA, NB from XHB1 and XHB2
    vwire("m1", end, y - 0.7, y + 0.3)
    via(end, y - 0.7, 1, 2)
    hwire("m2", y - 0.7, end - 0.2, NODE_X["NA"] + 0.15, 0.4)
    vwire("m1", end, y + 1.6, y + 3.5)
    via(end, y + 3.0, 1, 2)
    hwire("m2", y + 3.0, end - 0.2, NODE_X["NB"] + 0.15, 0.4)
    nodes.setdefault("NA", []).append(y - 0.7)
    nodes.setdefault("NB", []).append(y + 3.0)

    # NH along the left ends, from XMH1 and to the diode
    start = rows[0].strips[0]
    vwire("m1", start, y, y + 3.5)
    vwire("m3", nh[0], nh[1], y + 2.5)
    via(nh[0], y + 2.5, 2, 3)
    hwire("m2", y + 2.5, nh[0], start)
    via(start, y + 2.5, 1, 2)
    diode = Mos("nmosHV", 0.32, 6, 1, x - 9.0, y)
    diode.tie(diode.gate(), 1)
    hwire("m1", y + 0.16, diode.strips[1], start, 0.3)

    # VSS from the top of the wide drop, and a substrate tie
    ptap(x - 14.0, y - 0.5, 2)
    vwire("m3", VSS_DROP, DRIVER_AT[1], PART_AT[1] + 2.0)
    via(VSS_DROP, y + 0.16, 1, 3)
    hwire("m1", y + 0.16, VSS_DROP, diode.strips[0], 0.3)
    return gates


def part_switches(x, y, nodes):
    """XSA 10/0.45, and XSB1 and XSB2 20/0.45 in series through NBM as one row of eight fingers."""
    single = Mos("nmosHV", 10, 0.45, 2, x, y)
    series = Mos("nmosHV", 40, 0.45, 8, x + 3.0, y)
    ptap(x - 3.0, y, 5)
    hwire("m2", y + 2.0, VSS_DROP, x - 2.35, 0.4)
    via(VSS_DROP, y + 2.0, 2, 3)
    via(x - 2.5, y + 2.0, 1, 2)

    # strips NA NZ NA, and NBM NZ NBM NZ NBM NB NBM NB NBM
    rows = {"NZ": NZ_Y, "NBM": y + 1.5, "NB": y + 2.5, "NA": y + 3.5}
    single.join([1], rows["NZ"])
    series.join([1, 3], rows["NZ"])
    hwire("m2", rows["NBM"], series.strips[0] - 0.2, series.strips[8] + 0.2)
    series.join([0, 2, 4, 6, 8], rows["NBM"])
    hwire("m2", rows["NB"], series.strips[5] - 0.2, NODE_X["NB"] + 0.15)
    series.join([5, 7], rows["NB"])
    hwire("m2", rows["NA"], single.strips[0] - 0.2, NODE_X["NA"] + 0.15)
    single.join([0, 2], rows["NA"])
    nodes.setdefault("NA", []).append(rows["NA"])
    nodes.setdefault("NB", []).append(rows["NB"])

    # TB40 above XSA and XSB2, TB20 below XSB1
    high = single.gate([0, 1], 1)
    series.gate([4, 5, 6, 7], 1)
    hwire("m1", high, single.gates[1], series.gates[4], STRAP)
    via(series.gates[7], high, 1, 2)
    hwire("m2", high, series.gates[7], CONTROL_X["TB40"] + 0.15)
    low = series.gate([0, 1, 2, 3], -1)
    via(series.gates[1], low, 1, 2)
    hwire("m2", low, series.gates[1], CONTROL_X["TB20"] + 0.15)
    return {"TB40": [high], "TB20": [low]}


def controls(*groups):
    """Gate lines of the Cc switches on Metal3, from the channel up to their Metal2 lines."""
    heights = {}
    for group in groups:
        for net, ys in group.items():
            heights.setdefault(net, []).extend(ys)
    for net, x in CONTROL_X.items():
        vwire("m3", x, CHANNEL[net], max(heights[net]))
        via(x, CHANNEL[net], 3, 4)
        for y in heights[net]:
            via(x, y, 2, 3)


def top_strap(pad, y, edge):
    """TopMetal1 from a MIM's left edge to a TopVia1 and Metal5 pad at x = pad."""
    box("tm1", pad - TM1_A / 2, y - TM1_A / 2, edge + 1.0, y + TM1_A / 2)
    square("topvia1", pad, y, TV1_A)
    square("m5", pad, y, TV1_A + 2 * TV1_C)


def capacitors(out, nodes):
    """Cc units and dummy strips in one column on a Metal5 plane at OUT, top plates strapped out to the left."""
    x, y = CAP_AT
    pad = NODE_X["NZ"]
    through = x + CAP_UNIT + MIM_C + TV1_A            # TopVia1 of a dummy's plate onto the plane
    plate = {"Z": "NZ", "A": "NA", "B": "NB"}
    units = {}
    for kind in reversed(CAPS):
        height = CAP_DUMMY if kind == "d" else CAP_UNIT
        place("cmim", {"w": f"{CAP_UNIT}u", "l": f"{height}u"}, x, y)
        middle = y + height / 2
        if kind == "d":
            box("tm1", x + CAP_UNIT - 1.0, y + CAP_INSET, through + TV1_A / 2 + TV1_D, y + height - CAP_INSET)
            square("topvia1", through, middle, TV1_A)
        else:
            top_strap(pad, middle, x)
            via(pad, middle, 4, 5)
            hwire("m4", middle, NODE_X[plate[kind]], pad)
            units.setdefault(plate[kind], []).append(middle)
        y += height + 2 * MIM_C
    box("m5", x - MIM_C, CAP_AT[1] - MIM_C, through + TV1_A / 2 + TV1_C, y - MIM_C)
    hwire("m5", out[1], out[0] - PAD / 2, x, 1.0)

    # node lines up to the switches
    for net, ys in nodes.items():
        vwire("m4", NODE_X[net], min(units[net]), max(ys))
        for y in ys:
            via(NODE_X[net], y, 2, 4)


def cascode_bias(gate, nh):
    """XMC2 (1.6/6) and the diode XMC1 (2.5/3) in a row above the switch band, XCP7 on top of the capacitor column."""
    x, y = BIAS_AT
    line = y + 0.16                                   # PC7 on Metal2, source ties on Metal1

    # XMC2 with a substrate tie, VSS up the thin drop, gate on NH
    sink = Mos("nmosHV", 1.6, 6, 1, x, y)
    ptap(x - 5.0, y - 0.5, 2)
    vwire("m3", VSS_DROP, PART_AT[1] + 2.0, line)
    via(VSS_DROP, line, 1, 3)
    hwire("m1", line, VSS_DROP, sink.strips[0], 0.3)
    strap = sink.gate()
    sink.tap_gate(strap, sink.gates[0], strap + 0.7)
    hwire("m2", strap + 0.7, nh[0], sink.gates[0])
    via(nh[0], strap + 0.7, 2, 3)
    vwire("m3", nh[0], nh[1], strap + 0.7)

    # XMC1 in its own well with a tap
    tap = x + 9.0
    diode = Mos("pmosHV", 2.5, 3, 1, tap + 2.5, y)
    well(tap - 1.0, y - 1.5, diode.right + 1.0, y + 3.5)
    ntap(tap, y - 0.5, 3)
    diode.tie(diode.gate(), 1)
    hwire("m1", line, tap + 0.5, diode.strips[0], 0.3)

    # PC7 from both drains to XM7C's gate and the top plate
    hwire("m2", line, sink.strips[1] - 0.2, PC7_PAD_X + 0.2)
    via(sink.strips[1], line, 1, 2)
    via(diode.strips[1], line, 1, 2)
    via(gate[0], gate[1], 2, 3)
    vwire("m3", gate[0], gate[1], line)
    via(gate[0], line, 2, 3)
    cx, cy = PC7_AT
    place("cmim", {"w": f"{PC7_CAP}u", "l": f"{PC7_CAP}u"}, cx, cy)
    top_strap(PC7_PAD_X, line, cx)
    via(PC7_PAD_X, line, 2, 5)

    # bottom plate on VDD, from the top of the second stage's drop and down to the tap
    vwire("m4", VDD_DROP, STAGE_AT[1] + 2.5, cy, 1.0)
    via(VDD_DROP, cy - MIM_C / 2, 4, 5)
    hwire("m2", y + 2.0, tap + 0.3, cx - MIM_C / 2 + 0.2, 0.4)
    via(tap + 0.5, y + 2.0, 1, 2)
    via(cx - MIM_C / 2, y + 2.0, 2, 5)


# ----------------------------------------------------------------------------
# trim DAC
# ----------------------------------------------------------------------------
UNIT_X, HALF_X = 1.3, 2.9              # Activ of the unit, second source of the half cell
TAP_Y, CASCODE_Y, SOURCE_Y = 0.5, 2.3, 3.9
PDAC_X, PCAS_X = 0.35, 4.65            # gate lines, Metal1
TRACK_X = dict(zip(GROUPS, (0.65, 1.25, 1.85, 2.45, 3.05, 3.65, 4.25)))
BUS_Y = {group: ARRAY_Y - 1.2 - 0.6 * i for i, group in enumerate(GROUPS)}
OUTPUT_Y = CASCODE_Y + 0.15            # centre of the cascode's drain strip


def upright(x, y, l, kind="pmosHV", w=1):
    """A device turned so that its current runs up, Activ lower left at (x, y); returns its height."""
    place(kind, {"w": f"{w}u", "l": f"{l}u"}, x + w, y, 90)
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
box("tgo", 53.0, 4.5, 91.6, BIAS_AT[1] + 3.5)
channel()
tail_exit, pbias = tail(*TAIL_AT)
pair(*PAIR_AT, tail_exit)
mirror(*MIRROR_AT)
nh, cascode, pc7 = second_stage(*STAGE_AT, pbias)
out = driver(*DRIVER_AT, cascode)
resistor()
nodes = {"NZ": [NZ_Y]}
controls(holds(*HOLD_AT, nh, nodes), part_switches(*PART_AT, nodes))
capacitors(out, nodes)
cascode_bias(pc7, nh)
switches(unit_array())

out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
layout.write(out)
