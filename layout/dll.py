# DLL layout

import argparse
import math
import os

import gdstk

# SKY130 layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
M1 = (68, 20)
VIA1 = (68, 44)
M2 = (69, 20)
VIA2 = (69, 44)
M3 = (70, 20)
VIA3 = (70, 44)
M4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
RPM = (86, 20)
URPM = (79, 20)
POLYRES = (66, 13)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}

GRID = 0.005
SD = 0.29


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x, y):
    texttype = LABEL[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=texttype[0], texttype=texttype[1]))


def row_of(size, space, start, stop):
    count = max(1, int((stop - start - size) / (size + space) + 1e-9) + 1)
    used = count * size + (count - 1) * space
    first = snap(start) + math.floor((stop - start - used) / 2 / GRID + 1e-6) * GRID
    return [snap(first + i * (size + space)) for i in range(count)]


# Contacts and vias
def via1(cell, x, y):
    box(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(cell, M1, x - 0.13, y - 0.165, x + 0.13, y + 0.165)
    box(cell, M2, x - 0.13, y - 0.165, x + 0.13, y + 0.165)


def via2(cell, x, y, pad3=True):
    box(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, M2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    if pad3:
        box(cell, M3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def via3(cell, x, y, pad3=True):
    box(cell, VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    if pad3:
        box(cell, M3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    box(cell, M4, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def stack(cell, x, y, top):
    via1(cell, x, y)
    if top >= 3:
        via2(cell, x, y)
    if top >= 4:
        via3(cell, x, y)


# Transistor
def mos(cell, x0, y0, w, l, nf, pmos, gate, bars, pad=None, join=(True, True), spans=None):
    """Gate bar on side gate (+1 top, -1 bottom); even and odd columns reach the met1 spans in bars, or spans[i]."""
    pitch = SD + l
    width = (nf + 1) * SD + nf * l
    top = y0 + w

    def out(d1, d2):
        return (top + d1, top + d2) if gate > 0 else (y0 - d2, y0 - d1)

    box(cell, DIFF, x0, y0, x0 + width, top)
    box(cell, PSDM if pmos else NSDM, x0 - 0.125, y0 - 0.125, x0 + width + 0.125, top + 0.125)

    # Draw the gates and their bar
    bar_lo, bar_hi = out(0.23, 0.50)
    far = y0 - 0.13 if gate > 0 else top + 0.13
    for j in range(nf):
        gx = x0 + (j + 1) * SD + j * l
        box(cell, POLY, gx, min(far, bar_lo), gx + l, max(far, bar_hi))
    left = x0 + SD - (0.70 + SD if pad == "left" else 0)
    right = x0 + width - SD + (0.70 + SD if pad == "right" else 0)
    if right - left < 0.5:
        middle = (left + right) / 2
        left, right = middle - 0.25, middle + 0.25
    box(cell, POLY, left, bar_lo, right, bar_hi)
    con_lo, con_hi = out(0.28, 0.45)
    xs = row_of(0.17, 0.17, left + 0.08, right - 0.08)
    for x in xs:
        box(cell, LICON, x, con_lo, x + 0.17, con_hi)
    box(cell, LI, min(left, xs[0] - 0.08), con_lo, max(right, xs[-1] + 0.25), con_hi)
    npc_lo, npc_hi = out(0.18, 0.55)
    box(cell, NPC, xs[0] - 0.1, npc_lo, xs[-1] + 0.27, npc_hi)
    pad_at = None
    if pad:
        px = x0 - 0.49 if pad == "left" else x0 + width + 0.49
        py = (con_lo + con_hi) / 2
        box(cell, MCON, px - 0.085, con_lo, px + 0.085, con_hi)
        pad_lo, pad_hi = out(0.20, 0.53)
        box(cell, M1, px - 0.13, pad_lo, px + 0.13, pad_hi)
        pad_at = (px, py)

    # Draw the source and drain columns
    lic = row_of(0.17, 0.17, y0 + 0.06, top - 0.06)
    li_lo, li_hi = lic[0] - 0.08, lic[-1] + 0.25
    mc = row_of(0.17, 0.19, li_lo, li_hi)
    columns = []
    for i in range(nf + 1):
        xc = x0 + i * pitch + SD / 2
        columns.append(xc)
        for y in lic:
            box(cell, LICON, xc - 0.085, y, xc + 0.085, y + 0.17)
        box(cell, LI, xc - 0.085, li_lo, xc + 0.085, li_hi)
        for y in mc:
            box(cell, MCON, xc - 0.085, y, xc + 0.085, y + 0.17)
        span = bars[i % 2] if spans is None else spans[i]
        if span is None:
            box(cell, M1, xc - 0.13, mc[0] - 0.06, xc + 0.13, mc[-1] + 0.23)
        else:
            box(cell, M1, xc - 0.13, min(mc[0] - 0.06, span[0]), xc + 0.13, max(mc[-1] + 0.23, span[1]))
    for parity in (0, 1):
        span = bars[parity]
        picked = columns[parity::2]
        if span is not None and picked and join[parity] and spans is None:
            box(cell, M1, picked[0] - 0.13, span[0], picked[-1] + 0.13, span[1])
    return {"columns": columns, "pad": pad_at, "width": width, "gate_y": (con_lo + con_hi) / 2,
            "bar_x": (left, right)}


def tap_strip(cell, x1, x2, y1, pmos_well):
    box(cell, TAP, x1, y1 + 0.095, x2, y1 + 0.505)
    box(cell, NSDM if pmos_well else PSDM, x1 - 0.125, y1 - 0.03, x2 + 0.125, y1 + 0.63)
    xs = row_of(0.17, 0.17, x1 + 0.12, x2 - 0.12)
    for x in xs:
        box(cell, LICON, x, y1 + 0.215, x + 0.17, y1 + 0.385)
    box(cell, LI, xs[0] - 0.08, y1 + 0.215, xs[-1] + 0.25, y1 + 0.385)
    for x in row_of(0.17, 0.19, x1 + 0.2, x2 - 0.2):
        box(cell, MCON, x, y1 + 0.215, x + 0.17, y1 + 0.385)
    box(cell, M1, x1, y1, x2, y1 + 0.6)


def mim(cell, x, y, w, l):
    box(cell, CAPM, x, y, x + w, y + l)
    box(cell, M3, x - 0.14, y - 0.14, x + w + 0.14, y + l + 0.14)
    box(cell, M4, x, y, x + w, y + l)
    count_x = max(1, int((w - 0.6) / 2.0) + 1)
    count_y = max(1, int((l - 0.6) / 2.0) + 1)
    for vx in row_of(0.2, 2.0 - 0.2, x + 0.3, x + w - 0.3)[:count_x]:
        for vy in row_of(0.2, 2.0 - 0.2, y + 0.3, y + l - 0.3)[:count_y]:
            box(cell, VIA3, vx, vy, vx + 0.2, vy + 0.2)


def dummy_end(cell, x_gate, y0, w, gate, side, pmos, rail_li):
    top = y0 + w
    outer = x_gate - SD if side < 0 else x_gate + 0.3
    box(cell, DIFF, min(outer, x_gate), y0, max(outer + SD, x_gate + 0.3), top)
    box(cell, PSDM if pmos else NSDM, min(outer, x_gate) - 0.125, y0 - 0.125,
        max(outer + SD, x_gate + 0.3) + 0.125, top + 0.125)
    con = (top + 0.28, top + 0.45) if gate > 0 else (y0 - 0.45, y0 - 0.28)
    poly = (y0 - 0.13, top + 0.53) if gate > 0 else (y0 - 0.53, top + 0.13)
    box(cell, POLY, x_gate, poly[0], x_gate + 0.3, poly[1])
    xc = x_gate + 0.15
    box(cell, LICON, xc - 0.085, con[0], xc + 0.085, con[1])
    npc = (con[0] - 0.1, con[1] + 0.1)
    box(cell, NPC, xc - 0.185 if side < 0 else xc - 0.8, npc[0], xc + 0.8 if side < 0 else xc + 0.185, npc[1])
    box(cell, LI, xc - 0.085, min(con[0] - 0.08, rail_li[0]), xc + 0.085, max(con[1] + 0.08, rail_li[1]))
    sd_column(cell, outer + SD / 2, y0, w, rail_li)


def sd_column(cell, xc, y0, w, span):
    top = y0 + w
    lic = row_of(0.17, 0.17, y0 + 0.06, top - 0.06)
    li_lo, li_hi = lic[0] - 0.08, lic[-1] + 0.25
    mc = row_of(0.17, 0.19, li_lo, li_hi)
    for y in lic:
        box(cell, LICON, xc - 0.085, y, xc + 0.085, y + 0.17)
    box(cell, LI, xc - 0.085, li_lo, xc + 0.085, li_hi)
    for y in mc:
        box(cell, MCON, xc - 0.085, y, xc + 0.085, y + 0.17)
    box(cell, M1, xc - 0.13, min(mc[0] - 0.06, span[0]), xc + 0.13, max(mc[-1] + 0.23, span[1]))


# Delay line rows, from the ground rail up
PITCH = 12 * (SD + 0.3)
Y_VSS = 0.0
Y_NS, W_NS = 1.32, 7.755
N_TRACKS = (9.52, 10.12)
N_SHIELDS = (8.92, 10.72)
BAR_N = (10.77, 11.05)
Y_NI, W_NI = 11.77, 4.25
Y_NT, W_NT = 14.67, 1.35
BAR_OUT = (16.27, 16.55)
Y_WELL = 16.42
Y_PI = 16.8
W_PT = 3.025
BAR_P = (22.57, 22.85)
P_SHIELDS = (22.97, 24.77)
P_TRACKS = (23.57, 24.17)
Y_PS, W_PS = 24.62, 19.5
Y_VDD = Y_PS + W_PS + 0.72
BUS_VBN = (Y_NS - 0.615, Y_NS - 0.115)
BUS_VTN = (Y_NT - 0.615, Y_NT - 0.115)
BUS_VTP = (Y_PI + W_PT + 0.115, Y_PI + W_PT + 0.615)
BUS_VBP = (Y_PS + W_PS + 0.115, Y_PS + W_PS + 0.615)
# Drain order of one starving row: two pairs of stages, each pair ABBA about its own centre
ORDER = [0, 1, 1, 0, 2, 3, 3, 2]
X_SWITCH = 1.0
X_TRIM = 3.7
X_RAIL = 8 * (SD + 0.3) + SD / 2
STAGES = ["xshape1", "xshape2", "xstage0", "xstage1", "xstage2", "xstage3", "xstage4", "xstage5"]
NODES = ["ck_in", "shaped1", "shaped2", "ckd0", "ckd225", "ckd90", "ckd315", "ckd180", "dummy"]


def stage(cell, xc, wp):
    ni = mos(cell, xc + X_SWITCH, Y_NI, W_NI, 0.15, 2, False, -1, (BAR_N, BAR_OUT), pad="left")
    mos(cell, xc + X_TRIM, Y_NT, W_NT, 0.3, 2, False, -1, ((Y_NT - 1.0, Y_NT - 0.72), BAR_OUT), pad="right")
    top = BAR_P[0] - 0.72
    pi = mos(cell, xc + X_SWITCH, top - wp / 4, wp / 4, 0.15, 4, True, 1, (BAR_P, BAR_OUT), pad="left")
    mos(cell, xc + X_TRIM, Y_PI, W_PT, 0.3, 2, True, 1, ((Y_PI + W_PT + 0.72, Y_PI + W_PT + 1.0), BAR_OUT),
        pad="right")

    # Take the input from the left
    x_in = ni["pad"][0]
    via1(cell, x_in, ni["pad"][1])
    via1(cell, x_in, pi["pad"][1])
    box(cell, M2, x_in - 0.13, ni["pad"][1] - 0.165, x_in + 0.13, pi["pad"][1] + 0.165)

    # Hand the output to the next stage
    box(cell, M1, xc + X_SWITCH + 0.455, BAR_OUT[0], xc + PITCH + x_in - xc + 0.13, BAR_OUT[1])
    via1(cell, xc + PITCH + x_in - xc, (BAR_OUT[0] + BAR_OUT[1]) / 2)

    # Join the starved nodes to their tracks
    # Every stub and drain column spans the whole track stack, so each stage's node sees the same wiring.
    k = round(xc / PITCH)
    x = xc + X_SWITCH + SD / 2
    box(cell, M1, x - 0.13, N_TRACKS[0] - 0.165, x + 0.13, BAR_N[1])
    via1(cell, x, N_TRACKS[k % 2])
    box(cell, M1, x - 0.13, BAR_P[0], x + 0.13, P_TRACKS[-1] + 0.165)
    via1(cell, x, P_TRACKS[k % 2])

    # Tie the trim sources to starving-row source columns
    # The column lands on a starving-row source or on empty ground between rows.
    x_rail = xc + X_RAIL
    box(cell, M1, x_rail - 0.13, Y_VSS + 0.3, x_rail + 0.13, Y_NT - 0.72)
    box(cell, M1, x_rail - 0.13, Y_PI + W_PT + 0.72, x_rail + 0.13, Y_VDD + 0.3)
    for y in N_SHIELDS + P_SHIELDS:
        via1(cell, x_rail, y)

    # Tap the substrate where the column falls between starving rows
    # The switches sit over 15 um above the ground rail, beyond the latch-up distance.
    if k % 4 in (0, 3):
        tap_strip(cell, x_rail - 0.8, x_rail + 0.8, Y_NS + W_NS - 0.6, False)

    # Tap the well beside the switches
    tap_strip(cell, xc + X_TRIM + 0.1, xc + X_TRIM + 1.7, BAR_P[0] - 1.4, True)

    # Lift the trim gates to their buses
    x_trim = xc + X_TRIM + 2 * SD + 0.6 + SD + 0.49
    stack(cell, x_trim, (BUS_VTN[0] + BUS_VTN[1]) / 2, 3)
    stack(cell, x_trim, (BUS_VTP[0] + BUS_VTP[1]) / 2, 3)
    return x_in


def mid(span):
    return (span[0] + span[1]) / 2


def vertical(cell, x, y1, y2):
    box(cell, M2, x - 0.13, min(y1, y2) - 0.165, x + 0.13, max(y1, y2) + 0.165)


def riser(cell, x, y1, y2):
    via1(cell, x, y1)
    via2(cell, x, y2)
    vertical(cell, x, y1, y2)


def bar(cell, x1, x2, span):
    box(cell, M1, x1 - 0.13, span[0], x2 + 0.13, span[1])


# Balance reference rows
N_UB = (Y_NS + 0.42 + 0.25, Y_NS + 0.42 + 0.53)
N_BIT = N_UB[1] + 0.72
N_UA = (N_BIT + 0.42 + 0.25, N_BIT + 0.42 + 0.53)
N_SIGN = N_UA[1] + 0.72
N_VTP = (N_SIGN + 0.42 + 0.25, N_SIGN + 0.42 + 0.53)
P_UNIT = Y_PS + W_PS - 0.65
P_DB = (P_UNIT - 0.53, P_UNIT - 0.25)
P_BIT = P_DB[0] - 0.72 - 0.42
P_DA = (P_BIT - 0.53, P_BIT - 0.25)
P_SIGN = P_DA[0] - 0.72 - 0.42
P_VTN = (P_SIGN - 0.53, P_SIGN - 0.25)
BUS_B4 = (10.5, 11.0)
RAIL_N = (Y_VSS + 0.3, Y_VSS + 0.6)
RAIL_P = (Y_VDD, Y_VDD + 0.3)


def balance_group(cell, x0, m, k):
    # Draw the up units, nmos
    unit = mos(cell, x0, Y_NS, 0.42, 0.6, m, False, -1, (RAIL_N, N_UB), pad="left")
    bit = mos(cell, x0, N_BIT, 0.42, 0.15, m, False, -1, (N_UB, N_UA), pad="left")
    sign = mos(cell, x0, N_SIGN, 0.42, 0.15, m, False, -1, (N_UA, N_VTP), pad="right")
    stack(cell, *unit["pad"], 3)
    bar(cell, x0 + SD / 2, max(unit["columns"][-1], bit["columns"][-1]), N_UB)
    bar(cell, x0 + SD / 2, max(bit["columns"][-1], sign["columns"][-1]), N_UA)
    x_vtp = sign["columns"][1]
    riser(cell, x_vtp, mid(N_VTP), mid(BUS_VTP))

    # Draw the down units, pmos
    punit = mos(cell, x0, P_UNIT, 0.65, 0.6, m, True, 1, (RAIL_P, P_DB), pad="left")
    pbit = mos(cell, x0, P_BIT, 0.42, 0.15, m, True, 1, (P_DB, P_DA), pad="left")
    psign = mos(cell, x0, P_SIGN, 0.42, 0.15, m, True, 1, (P_VTN, P_DA), pad="right")
    stack(cell, *punit["pad"], 3)
    bar(cell, x0 + SD / 2, max(punit["columns"][-1], pbit["columns"][-1]), P_DB)
    bar(cell, x0 + SD / 2, max(pbit["columns"][-1], psign["columns"][-1]), P_DA)
    x_vtn = psign["columns"][0]
    riser(cell, x_vtn, mid(P_VTN), mid(BUS_VTN))

    # Wire the bit and sign gates
    x_bit = bit["pad"][0]
    via1(cell, x_bit, bit["pad"][1])
    via1(cell, x_bit, pbit["pad"][1])
    vertical(cell, x_bit, bit["pad"][1], pbit["pad"][1])
    label(cell, M2, f"balance{k}", x_bit, mid(BUS_B4) + 2.0)
    x_sign = sign["pad"][0]
    via1(cell, x_sign, sign["pad"][1])
    via1(cell, x_sign, psign["pad"][1])
    via2(cell, x_sign, mid(BUS_B4), pad3=False)
    vertical(cell, x_sign, sign["pad"][1], psign["pad"][1])
    return x0 + max(unit["width"] + 1.0, sign["width"] + 1.9)


def balance_reference(cell, x0):
    # Draw the diodes
    dtn = mos(cell, x0, Y_NS, 2.0, 0.3, 1, False, -1, (RAIL_N, (Y_NS + 2.25, Y_NS + 2.53)), pad="left")
    bar(cell, x0 - 0.49, dtn["columns"][1], (Y_NS + 2.25, Y_NS + 2.53))
    x = dtn["pad"][0]
    via1(cell, x, dtn["pad"][1])
    via1(cell, x, Y_NS + 2.39)
    via2(cell, x, mid(BUS_VTN))
    vertical(cell, x, dtn["pad"][1], mid(BUS_VTN))
    dtp = mos(cell, x0, Y_PS + W_PS - 4.0, 4.0, 0.3, 1, True, 1, (RAIL_P, (Y_PS + W_PS - 4.53, Y_PS + W_PS - 4.25)),
              pad="left")
    bar(cell, x0 - 0.49, dtp["columns"][1], (Y_PS + W_PS - 4.53, Y_PS + W_PS - 4.25))
    via1(cell, x, dtp["pad"][1])
    via1(cell, x, Y_PS + W_PS - 4.39)
    via2(cell, x, mid(BUS_VTP))
    vertical(cell, x, dtp["pad"][1], mid(BUS_VTP))
    x0 += 2.2

    # Draw the standing units
    keep = mos(cell, x0, Y_NS, 0.42, 0.6, 1, False, -1, (RAIL_N, N_UB), pad="left")
    stack(cell, *keep["pad"], 3)
    x = keep["columns"][1]
    riser(cell, x, mid(N_UB), mid(BUS_VTP))
    dkeep = mos(cell, x0 + 0.6, P_UNIT, 0.65, 0.6, 1, True, 1, (RAIL_P, P_DB), pad="left")
    stack(cell, *dkeep["pad"], 3)
    x = dkeep["columns"][1]
    riser(cell, x, mid(P_DB), mid(BUS_VTN))
    x0 += 3.6

    # Add the extra down unit
    dunit = mos(cell, x0, P_UNIT, 0.65, 0.6, 1, True, 1, (RAIL_P, P_DB), pad="left")
    stack(cell, *dunit["pad"], 3)
    dsign = mos(cell, x0, P_BIT, 0.42, 0.15, 1, True, 1, (P_DB, P_DA), pad="right")
    bar(cell, x0 + SD / 2, dunit["columns"][1], P_DB)
    x = dsign["columns"][1]
    riser(cell, x, mid(P_DA), mid(BUS_VTN))
    x_b4 = dsign["pad"][0]
    via1(cell, x_b4, dsign["pad"][1])
    via2(cell, x_b4, mid(BUS_B4), pad3=False)
    vertical(cell, x_b4, dsign["pad"][1], mid(BUS_B4))
    x0 += 3.0

    # Place the balance bits
    for k in range(4):
        x0 = balance_group(cell, x0 + 0.7, 2 ** k, k)
    box(cell, M3, x_b4 - 0.5, BUS_B4[0], x0, BUS_B4[1])
    label(cell, M3, "balance4", x0 - 0.5, mid(BUS_B4))
    return x0


def delay_line(lib):
    cell = lib.new_cell("dll_delay_line")
    count = len(STAGES)
    length = count * PITCH + SD

    # Draw the starving rows
    # Each row holds four stages of four fingers, and each pair of stages has two tracks between supply tracks.
    vss_li = (Y_VSS + 0.215, Y_VSS + 0.385)
    vdd_li = (Y_VDD + 0.215, Y_VDD + 0.385)
    for row in range(count // 4):
        x0 = (4 * row + 2) * PITCH - 8 * (SD + 0.3)
        n_spans, p_spans, drains = [], [], []
        for i in range(17):
            if i % 2 == 0:
                n_spans.append((Y_VSS + 0.3, Y_VSS + 0.6))
                p_spans.append((Y_VDD, Y_VDD + 0.6))
            else:
                k = 4 * row + ORDER[i // 2]
                drains.append(k)
                n_spans.append((N_TRACKS[k % 2] - 0.165, N_TRACKS[-1] + 0.165))
                p_spans.append((P_TRACKS[0] - 0.165, P_TRACKS[k % 2] + 0.165))
        ns = mos(cell, x0, Y_NS, W_NS, 0.3, 16, False, -1, (None, None), spans=n_spans)
        ps = mos(cell, x0, Y_PS, W_PS, 0.3, 16, True, 1, (None, None), spans=p_spans)
        for k, x in zip(drains, ns["columns"][1::2]):
            via1(cell, x, N_TRACKS[k % 2])
            via1(cell, x, P_TRACKS[k % 2])
            box(cell, MCON, x - 0.085, ns["gate_y"] - 0.085, x + 0.085, ns["gate_y"] + 0.085)
            stack(cell, x, ns["gate_y"], 3)
            box(cell, MCON, x - 0.085, ps["gate_y"] - 0.085, x + 0.085, ps["gate_y"] + 0.085)
            stack(cell, x, ps["gate_y"], 3)

        # Add dummies at the row ends
        for x_gate, side in ((x0 - 0.3, -1), (x0 + ns["width"], 1)):
            dummy_end(cell, x_gate, Y_NS, W_NS, -1, side, False, vss_li)
            dummy_end(cell, x_gate, Y_PS, W_PS, 1, side, True, vdd_li)

    # Run the tracks and shields
    box(cell, M1, -0.13, Y_VSS + 0.3, length + 0.13, Y_VSS + 0.6)
    for pair in range(count // 2):
        x = 2 * pair * PITCH
        for y in N_TRACKS + P_TRACKS:
            box(cell, M2, x + 0.435, y - 0.165, x + 2 * PITCH - 0.145, y + 0.165)
    for y in N_SHIELDS + P_SHIELDS:
        box(cell, M2, 0, y - 0.165, length, y + 0.165)

    # Place the stages
    inputs = []
    for k in range(count):
        inputs.append(stage(cell, k * PITCH, 14 if k == 0 else 20.2))
    right = balance_reference(cell, length + 3.0) + 1.0

    # Draw rails and well
    left = -2.0
    tap_strip(cell, left, right, Y_VSS, False)
    tap_strip(cell, left, right, Y_VDD, True)
    box(cell, NWELL, left - 0.3, Y_WELL, right + 0.3, Y_VDD + 0.8)

    # Run the bias buses
    for span in (BUS_VBN, BUS_VTN, BUS_VTP, BUS_VBP):
        box(cell, M3, left, span[0], right, span[1])

    # Label the ports
    label(cell, M2, "ck_in", inputs[0], Y_NI)
    for k in range(2, count - 1):
        label(cell, M1, NODES[k + 1], k * PITCH + 3.0, mid(BAR_OUT))
    label(cell, M3, "vbn", right - 0.5, mid(BUS_VBN))
    label(cell, M3, "vbp", right - 0.5, mid(BUS_VBP))
    label(cell, M1, "vss", right - 0.5, Y_VSS + 0.3)
    label(cell, M1, "vdd", right - 0.5, Y_VDD + 0.3)

    # Put the ground-plate capacitors below
    plate_top = -0.35
    ctn_x = length + 4.0
    box(cell, M3, -0.14, -52.74, ctn_x + 10.14, plate_top)
    for x in (2.0, 12.0, 36.0, 46.0, ctn_x + 5.0):
        box(cell, M1, x - 0.3, -0.9, x + 0.3, Y_VSS + 0.3)
        stack(cell, x, -0.6, 3)
    mim(cell, 0.0, -52.6, 50.0, 50.0)
    box(cell, M4, 20.0, -2.6, 30.0, BUS_VBN[1] - 0.05)
    for x in row_of(0.2, 0.3, 20.2, 29.8):
        box(cell, VIA3, x, mid(BUS_VBN) - 0.1, x + 0.2, mid(BUS_VBN) + 0.1)
    mim(cell, ctn_x, -12.6, 10.0, 10.0)
    box(cell, M4, ctn_x + 2.0, -2.6, ctn_x + 4.0, BUS_VTN[1] - 0.05)
    for x in row_of(0.2, 0.3, ctn_x + 2.2, ctn_x + 3.8):
        box(cell, VIA3, x, mid(BUS_VTN) - 0.1, x + 0.2, mid(BUS_VTN) + 0.1)

    # Put the supply-top capacitors left
    cap_x = -4.6
    ctp_y = mid(BUS_VTP) - 5.0
    cvbp_y = mid(BUS_VBP) - 1.0
    mim(cell, cap_x - 10.0, ctp_y, 10.0, 10.0)
    mim(cell, cap_x - 8.0, cvbp_y, 8.0, 8.0)
    box(cell, M3, cap_x, BUS_VTP[0], left, BUS_VTP[1])
    box(cell, M3, cap_x, BUS_VBP[0], left, BUS_VBP[1])
    box(cell, M4, cap_x - 8.0, ctp_y + 10.0, cap_x, cvbp_y)
    box(cell, M1, left, Y_VDD, left + 1.0, Y_VDD + 1.3)
    stack(cell, left + 0.5, Y_VDD + 0.9, 4)
    box(cell, M4, cap_x, Y_VDD + 0.65, left + 0.75, Y_VDD + 1.15)

    # Put the edge-shaping loads above
    box(cell, M1, left - 0.8, Y_VSS, left, Y_VSS + 0.6)
    x_gnd = left - 0.5
    via1(cell, x_gnd, Y_VSS + 0.3)
    y_cap = Y_VDD + 3.0
    vertical(cell, x_gnd, Y_VSS + 0.3, y_cap + 0.11)
    via2(cell, x_gnd, y_cap + 0.11)
    mim(cell, 0.5, y_cap, 4.2, 4.2)
    mim(cell, 7.0, y_cap, 5.3, 5.3)
    box(cell, M3, x_gnd - 0.25, y_cap - 0.14, 12.44, y_cap + 0.36)
    box(cell, M3, 3.0, y_cap - 0.14, 7.5, y_cap + 3.31)
    for x in (3.0, 3.0 + PITCH):
        stack(cell, x, mid(BAR_OUT), 4)
        box(cell, M4, x - 0.25, mid(BAR_OUT), x + 0.25, y_cap + 0.5)
    return cell


# Bias DAC rows and channel
DAC_N = 1.32
DAC_BOTTOM = (0.79, 1.07)
DAC_TRACK = 18.2
DAC_NETS = ["vss", "vdd", "nunit", "nref", "pref", "nsource", "kick", "sbase", "sum", "dump", "vcas", "vbp", "vbn",
            "s5", "s6", "s7", "s8",
            "bit", "code", "code_b"]
DAC_PTOP = 48.6


def track_y(net):
    return DAC_TRACK + 0.8 * DAC_NETS.index(net) + 0.25


def dac_device(cell, pins, x0, w, l, nf, pmos, columns, gate_net, top_net, bottom_net, pad="left", lvt=False,
               ptop=None):
    if pmos:
        ptop = DAC_PTOP if ptop is None else ptop
        y0 = ptop - w
        gate_bar = (y0 - 1.0, y0 - 0.72)
        top_bar = (ptop + 0.25, ptop + 0.53)
        spans = [(ptop + 0.72, ptop + 1.0) if net == "vdd" else gate_bar if net == bottom_net
                 else top_bar if net == top_net else None for net in columns]
        device = mos(cell, x0, y0, w, l, nf, True, -1, (None, None), pad=pad, spans=spans)
        bars = ((bottom_net, gate_bar), (top_net, top_bar))
    else:
        y0 = DAC_N
        gate_bar = (y0 + w + 0.72, y0 + w + 1.0)
        spans = [gate_bar if net == top_net else (Y_VSS + 0.3, Y_VSS + 0.6) if net == "vss"
                 else DAC_BOTTOM if net == bottom_net else None for net in columns]
        device = mos(cell, x0, y0, w, l, nf, False, 1, (None, None), pad=pad, spans=spans)
        bars = ((top_net, gate_bar), (bottom_net, DAC_BOTTOM))
    if lvt:
        box(cell, LVTN, x0 - 0.18, y0 - 0.18, x0 + device["width"] + 0.18, y0 + w + 0.18)
    xs = device["columns"]

    # Pin the routed nets
    for net, span in bars:
        if net is None or net == ("vdd" if pmos else "vss"):
            continue
        picked = [x for x, name in zip(xs, columns) if name == net]
        bar(cell, picked[0], picked[-1], span)
        pins.append((picked[0], mid(span), net))
    pins.append((device["pad"][0], device["pad"][1], gate_net))
    return x0 + device["width"] + (1.6 if pad == "right" else 0.9)


def dac_dummy(cell, x_gate, side, w):
    top = DAC_N + w
    outer = x_gate - SD if side < 0 else x_gate + 1.0
    box(cell, DIFF, min(outer, x_gate), DAC_N, max(outer + SD, x_gate + 1.0), top)
    box(cell, NSDM, min(outer, x_gate) - 0.125, DAC_N - 0.125, max(outer + SD, x_gate + 1.0) + 0.125, top + 0.125)
    box(cell, POLY, x_gate, DAC_N - 0.13, x_gate + 1.0, top + 0.53)
    xc = x_gate + 0.5
    box(cell, LICON, xc - 0.085, top + 0.28, xc + 0.085, top + 0.45)
    box(cell, NPC, xc - 0.3, top + 0.18, xc + 0.3, top + 0.55)
    box(cell, LI, xc - 0.085, top + 0.2, xc + 0.085, top + 0.53)
    box(cell, MCON, xc - 0.085, top + 0.28, xc + 0.085, top + 0.45)
    box(cell, M1, xc - 0.13, top + 0.2, xc + 0.13, top + 0.53)
    sd_column(cell, outer + SD / 2, DAC_N, w, (Y_VSS + 0.3, Y_VSS + 0.6))
    return (xc, top + 0.365, "vss")


def high_po(cell, pins, x, top_net):
    """Magic measures l along the resistor marker, which reaches 0.08 um into each head."""
    head = 2.16
    y1 = DAC_N
    y2 = y1 + 2 * head + 7.0 - 0.16
    box(cell, POLY, x - 0.175, y1, x + 0.175, y2)
    box(cell, POLYRES, x - 0.175, y1 + head - 0.08, x + 0.175, y2 - head + 0.08)
    box(cell, RPM, x - 0.8, y1 - 0.3, x + 0.8, y2 + 0.3)
    box(cell, PSDM, x - 0.8, y1 - 0.3, x + 0.8, y2 + 0.3)
    box(cell, NPC, x - 0.27, y1 - 0.095, x + 0.27, y2 + 0.095)
    for lo in (y1, y2 - head):
        box(cell, LICON, x - 0.095, lo + 0.08, x + 0.095, lo + head - 0.08)
        box(cell, LI, x - 0.175, lo, x + 0.175, lo + head)
        for y in row_of(0.17, 0.19, lo + 0.1, lo + head - 0.1):
            box(cell, MCON, x - 0.085, y, x + 0.085, y + 0.17)
        box(cell, M1, x - 0.175, lo + 0.04, x + 0.175, lo + head - 0.04)
    box(cell, M1, x - 0.175, Y_VSS + 0.3, x + 0.175, y1 + 1.0)
    pins.append((x, y2 - head / 2, top_net))
    return x + 2.0


def bias_dac(lib):
    cell = lib.new_cell("dll_bias_dac")
    pins = []
    x = 1.5

    # Draw the reference and start-up
    x = dac_device(cell, pins, x, 4.0, 1.0, 1, False, ["vss", "nref"], "nref", "nref", "vss")
    x = dac_device(cell, pins, x, 16.0 / 2, 1.0, 2, False, ["nsource", "pref", "nsource"], "nref", "pref", "nsource")
    x = high_po(cell, pins, x + 0.8, "nsource") + 0.5
    x = dac_device(cell, pins, x, 2.0, 1.0, 1, False, ["vss", "kick"], "nref", "kick", "vss", lvt=True) + 0.3
    x = dac_device(cell, pins, x, 1.0, 0.5, 1, False, ["nref", "pref"], "kick", "pref", "nref")

    # Draw the unit diode, base and bleed
    x = dac_device(cell, pins, x, 14.67, 1.0, 6, False, ["vss", "nunit"] * 3 + ["vss"], "nunit", "nunit", "vss")
    x = dac_device(cell, pins, x, 14.65, 1.0, 10, False, ["vss", "sbase"] * 5 + ["vss"], "nunit", "sbase", "vss")
    x = dac_device(cell, pins, x, 5.0, 0.15, 2, False, ["sbase", "sum", "sbase"], "vdd", "sum", "sbase")
    x = dac_device(cell, pins, x, 8.0, 1.0, 1, False, ["vss", "dump"], "nunit", "dump", "vss")

    # Draw the cascodes
    x = dac_device(cell, pins, x, 12.5, 0.5, 8, False, ["sum", "vbp"] * 4 + ["sum"], "vcas", "vbp", "sum")
    x = dac_device(cell, pins, x, 12.5, 0.5, 8, False, ["dump", "vdd"] * 4 + ["dump"], "vcas", "vdd", "dump")
    x = dac_device(cell, pins, x, 5.0, 4.0, 1, False, ["vss", "vcas"], "vcas", "vcas", "vss")
    x = dac_device(cell, pins, x, 7.05, 0.3, 2, False, ["vss", "vbn", "vss"], "vbn", "vbn", "vss")

    # Draw the upper bit sources as one common-centroid array
    # A drain column with its two 15.175 um fingers makes bit 5.
    # The order reads the same both ways, so every bit is centred.
    order = [8, 7, 8, 6, 8, 7, 8, 5, 8, 7, 8, 6, 8, 7, 8]
    columns = ["vss"]
    for k in order:
        columns += [f"s{k}", "vss"]
    unit = 15.175
    y_bar = (DAC_N + unit + 0.72, DAC_N + unit + 1.0)
    spans = [(Y_VSS + 0.3, Y_VSS + 0.6) if net == "vss" else y_bar for net in columns]
    x += 1.5
    array = mos(cell, x, DAC_N, unit, 1.0, len(columns) - 1, False, 1, (None, None), spans=spans)
    for xc, net in zip(array["columns"], columns):
        if net != "vss":
            pins.append((xc, mid(y_bar), net))
    xc = array["columns"][len(columns) // 2 - 1]
    box(cell, MCON, xc - 0.085, array["gate_y"] - 0.085, xc + 0.085, array["gate_y"] + 0.085)
    box(cell, M1, xc - 0.13, array["gate_y"] - 0.165, xc + 0.13, array["gate_y"] + 0.165)
    pins.append((xc, array["gate_y"], "nunit"))
    for x_gate, side in ((x - 1.0, -1), (x + array["width"], 1)):
        pins.append(dac_dummy(cell, x_gate, side, unit))
    x += array["width"] + 2.5

    # Draw each bit's switches, inverter and lower source
    sources = [(4.37, 4, None), (4.31, 2, None), (4.13, 1, None), (7.72, 1, None), (7.645, 2, 1)]
    switches = [2.5, 2.5, 2.5, 2.5, 2.5, 5, 5, 10, 20]
    groups = []
    for k, switch in enumerate(switches):
        start = len(pins)
        bit, code, code_b = ("bit", k) if k < 5 else f"s{k}", ("code", k), ("code_b", k)
        if k < 5:
            w, count, parallel = sources[k]
            if parallel:
                columns = ["vss", bit] * (count // 2) + ["vss"]
            else:
                columns = [bit] + [None] * (count - 1) + ["vss"]
            x = dac_device(cell, pins, x, w, 1.0, count, False, columns, "nunit", bit, "vss")
        fingers = 2 if switch < 20 else 4
        sw = [bit, "sum"] * (fingers // 2) + [bit]
        x = dac_device(cell, pins, x, switch / fingers, 0.15, fingers, False, sw, code, "sum", bit)
        dump = [bit, "dump"] * (fingers // 2) + [bit]
        x = dac_device(cell, pins, x, switch / fingers, 0.15, fingers, False, dump, code_b, "dump", bit, pad="right")
        x = dac_device(cell, pins, x, 0.5, 0.15, 1, False, ["vss", code_b], code, code_b, "vss") + 0.5
        groups.append((start, len(pins), x))
    right = x + 1.0

    # Place the pmos row clear of the nmos verticals
    x = 1.5
    x = place(cell, pins, track_y, x, 8.0, 1.0, 1, True, ["vdd", "pref"], "pref", None, "pref")
    x = place(cell, pins, track_y, x, 8.0, 1.0, 1, True, ["vdd", "nref"], "pref", None, "nref")
    x = place(cell, pins, track_y, x, 0.42, 8.0, 1, True, ["vdd", "kick"], "vss", None, "kick")
    x = place(cell, pins, track_y, x, 105.0 / 8, 1.0, 8, True, ["vdd", "nunit"] * 4 + ["vdd"], "pref", None, "nunit")
    x = place(cell, pins, track_y, x, 10.0, 1.0, 4, True, ["vdd", "vcas"] * 2 + ["vdd"], "pref", None, "vcas")
    x = place(cell, pins, track_y, x, 10.75, 0.3, 2, True, ["vdd", "vbp", "vdd"], "vbp", None, "vbp")
    x = place(cell, pins, track_y, x, 10.5, 0.3, 3, True, ["vdd", "vbn", "vdd", "vbn"], "vbp", None, "vbn")
    for k, (start, end, stop) in enumerate(groups):
        xs = [pin[0] for pin in pins[start:end]]
        place(cell, pins, track_y, max(x, xs[-1] - 0.2), 1.0, 0.15, 1, True, ["vdd", ("code_b", k)], ("code", k), None,
              ("code_b", k))

    # Draw rails and well
    # The second substrate tap above the nmos row keeps the 15 um fingers within the latch-up distance.
    right = max(right, x + 1.0)
    tap_strip(cell, 0.0, right, Y_VSS, False)
    tap_strip(cell, 0.0, right, DAC_N + unit + 1.2, False)
    pins.append((0.5, DAC_N + unit + 1.5, "vss"))
    tap_strip(cell, 0.0, right, DAC_PTOP + 0.72, True)
    box(cell, NWELL, -0.3, DAC_PTOP - 13.8, right + 0.3, DAC_PTOP + 0.72 + 0.8)
    pins.append((right - 0.6, Y_VSS + 0.3, "vss"))
    pins.append((right - 1.2, DAC_PTOP + 1.02, "vdd"))

    # Route the channel
    nets = route(cell, pins, track_y)
    for net, places in nets.items():
        if isinstance(net, tuple) and net[0] == "code":
            label(cell, M3, f"code{net[1]}", min(p[0] for p in places), track_y("code"))
    label(cell, M3, "vbn", min(p[0] for p in nets["vbn"]), track_y("vbn"))
    label(cell, M3, "vbp", min(p[0] for p in nets["vbp"]), track_y("vbp"))
    label(cell, M1, "vss", 0.5, Y_VSS + 0.3)
    label(cell, M1, "vdd", 0.5, DAC_PTOP + 1.02)
    return cell


def base(net):
    return net[0] if isinstance(net, tuple) else net


def clear(pin, pins, track):
    x, y, net = pin
    low, high = sorted((y, track(base(net))))
    for ox, oy, onet in pins:
        olow, ohigh = sorted((oy, track(base(onet))))
        # Keep tap inputs well clear, so that every tap sees the same coupling
        gap = 1.5 if {base(net), base(onet)} & {"tap_a", "tap_b"} else 0.5
        if abs(ox - x) < gap and low < ohigh + 0.5 and olow < high + 0.5:
            return False
    return True


def place(cell, pins, track, x, *args, **kwargs):
    """Draw a device at the first x from here whose verticals cross no other."""
    while True:
        trial = []
        end = dac_device(gdstk.Cell("scratch"), trial, x, *args, **kwargs)
        if all(clear(pin, pins, track) for pin in trial):
            dac_device(cell, pins, x, *args, **kwargs)
            return end
        x += 0.1


def route(cell, pins, track):
    """One met3 track segment a net, met2 verticals from every pin."""
    nets = {}
    for x, y, net in pins:
        nets.setdefault(net, []).append((x, y))
    for net, places in nets.items():
        ty = track(base(net))
        xs = [p[0] for p in places]
        box(cell, M3, min(xs) - 0.25, ty - 0.25, max(xs) + 0.25, ty + 0.25)
        for x, y in places:
            via1(cell, x, y)
            via2(cell, x, ty, pad3=False)
            vertical(cell, x, y, ty)
    return nets


# Phase detector rows and channel
# Track slots of the channel, from the bottom
# The local stack nets sit next to their own row, and the XOR input tracks alternate so that no track runs beside its
# own complement. The comparator and latch nets reuse the mixer slots, because their tracks lie right of every mixer.
MIXER_SLOTS = ["pull_ab", "pull_anbn", "tap_a", "tap_b", "a_t", "b_t", "a_c", "b_c", "inverted_a", "inverted_b",
               "t_mid_a", "c_mid_a", "t_mid_b", "c_mid_b", "mix", "drive0", "drive1", "drive2", "drive3"]
# The comparator's pairs sit between empty slots, so both halves of each pair see the same neighbours, and the sense
# tracks lie between grounded shields, away from the drive and swap tracks.
LOGIC_SLOTS = ["set_mid", "reset_mid", "up", "up_b", "set_b", "reset_b", "strobe", "strobe_b", "clock", "tail", None,
               "decide_n", None, "node_n", "node_p", None, "decide_p", None]
LONG_SLOTS = ["shield_sense_lo", "sense_p", "shield_lo", "filter", "shield_hi", "sense_n", "shield_sense_hi", "swap",
              "swap_b", "swap_on", "push_anb", "push_abn", "vdd"]
SHIELDS = ("shield_sense_lo", "shield_lo", "shield_hi", "shield_sense_hi")
DET_SLOT = {"vss": 0}
DET_SLOT.update({net: 1 + k for k, net in enumerate(MIXER_SLOTS)})
DET_SLOT.update({net: 1 + k for k, net in enumerate(LOGIC_SLOTS) if net})
DET_SLOT.update({net: 1 + len(MIXER_SLOTS) + k for k, net in enumerate(LONG_SLOTS)})
DET_TRACK = 7.0
DET_PTOP = DET_TRACK + 0.8 * (max(DET_SLOT.values()) + 1) + 0.8 + 3.78
RES_FOLDS = 4
RES_LEG = 6.275
RES_TOP = -0.8
RES_WIDTH = 0.85 * (RES_FOLDS - 1)
RES_PITCH = RES_WIDTH + 1.45
SENSE_CAP = 3.0
SWITCH_W = 3.0


def det_track(net):
    return DET_TRACK + 0.8 * DET_SLOT[net] + 0.25


def high_po_u(cell, pins, x, drive, filter_net, flip):
    """res_xhigh_po_0p35 folded into RES_FOLDS legs, heads on the outer legs' tops; flip puts the filter head left."""
    head = 2.16
    legs = [x + 0.85 * i for i in range(RES_FOLDS)]
    bottom = RES_TOP - head - RES_LEG - 0.35
    for i, leg in enumerate(legs):
        outer = i in (0, RES_FOLDS - 1)
        top = RES_TOP if outer else RES_TOP - head
        box(cell, POLY, leg - 0.175, bottom, leg + 0.175, top)
        box(cell, POLYRES, leg - 0.175, bottom, leg + 0.175, RES_TOP - head + (0.08 if outer else 0))
        if not outer:
            continue
        box(cell, LICON, leg - 0.095, RES_TOP - head + 0.08, leg + 0.095, RES_TOP - 0.08)
        box(cell, LI, leg - 0.175, RES_TOP - head, leg + 0.175, RES_TOP)
        for y in row_of(0.17, 0.19, RES_TOP - head + 0.1, RES_TOP - 0.1):
            box(cell, MCON, leg - 0.085, y, leg + 0.085, y + 0.17)
        box(cell, M1, leg - 0.175, RES_TOP - head + 0.04, leg + 0.175, RES_TOP - 0.04)
    for i in range(RES_FOLDS - 1):
        y = bottom if i % 2 == 0 else RES_TOP - head - 0.35
        box(cell, POLY, legs[i] - 0.175, y, legs[i + 1] + 0.175, y + 0.35)
        box(cell, POLYRES, legs[i] - 0.175, y, legs[i + 1] + 0.175, y + 0.35)
    box(cell, NPC, legs[0] - 0.27, bottom - 0.095, legs[-1] + 0.27, RES_TOP + 0.095)
    nets = (filter_net, drive) if flip else (drive, filter_net)
    for leg, net in zip((legs[0], legs[-1]), nets):
        pins.append((leg, RES_TOP - head / 2, net))
    return legs[0] if flip else legs[-1]


def place_left(cell, pins, track, x, *args, **kwargs):
    """Draw a device ending at x or further left, clear of other verticals."""
    width = dac_device(gdstk.Cell("scratch"), [], 0.0, *args, **kwargs)
    x -= width
    while True:
        trial = []
        dac_device(gdstk.Cell("scratch"), trial, x, *args, **kwargs)
        if all(clear(pin, pins, track) for pin in trial):
            dac_device(cell, pins, x, *args, **kwargs)
            return x
        x -= 0.1


def det_side(cell, pins, side, x, step):
    """One mixer side, drawn outward from x in the direction of step."""
    put = place if step > 0 else place_left

    def n(x, w, columns, gate, top=None, bottom=None, nf=1):
        return put(cell, pins, det_track, x, w, 0.15, nf, False, columns, gate, top, bottom)

    def p(x, w, columns, gate, top=None, bottom=None, nf=1):
        return put(cell, pins, det_track, x, w, 0.15, nf, True, columns, gate, top, bottom, ptop=DET_PTOP)

    tap_a, tap_b = ("tap_a", side), ("tap_b", side)
    at, ac, bt, bc = ("a_t", side), ("a_c", side), ("b_t", side), ("b_c", side)
    filter_net = ("filter", side)
    sense = ("sense_p", "sense_n") if side == "ref" else ("sense_n", "sense_p")
    if side == "ref":
        branches = [(at, ac, bc, bt), (ac, at, bt, bc), (bc, bt, at, ac), (bt, bc, ac, at)]
    else:
        branches = [(at, ac, bt, bc), (ac, at, bc, bt), (bt, bc, at, ac), (bc, bt, ac, at)]

    # Place the swap switch halves by the centre
    xn = n(x, SWITCH_W, [filter_net, sense[0]], "swap_b", filter_net, sense[0])
    xn = n(xn, SWITCH_W, [filter_net, sense[1]], "swap_on", filter_net, sense[1])
    xp = p(x, SWITCH_W, [filter_net, sense[0]], "swap_on", sense[0], filter_net)
    xp = p(xp, SWITCH_W, [filter_net, sense[1]], "swap_b", sense[1], filter_net)

    # Draw the mixer branches
    for k, (a, an, b, bn) in enumerate(branches):
        mix, drive = ("mix", side, k), (f"drive{k}", side)
        pull_ab, pull_anbn = ("pull_ab", side, k), ("pull_anbn", side, k)
        push_anb, push_abn = ("push_anb", side, k), ("push_abn", side, k)
        xn = xp = (max(xn, xp) + 0.6) if step > 0 else (min(xn, xp) - 0.6)
        x = xn
        x = n(x, 1.26, [mix, pull_ab], a, mix, pull_ab)
        x = n(x, 1.26, ["vss", pull_ab], b, pull_ab, "vss")
        x = n(x, 1.26, [mix, pull_anbn], an, mix, pull_anbn)
        x = n(x, 1.26, ["vss", pull_anbn], bn, pull_anbn, "vss")
        xn = n(x, 1.26, ["vss", drive], mix, drive, "vss")
        x = xp
        x = p(x, 3.3, ["vdd", push_anb], an, None, push_anb)
        x = p(x, 3.3, [mix, push_anb], b, push_anb, mix)
        x = p(x, 3.3, ["vdd", push_abn], a, None, push_abn)
        x = p(x, 3.3, [mix, push_abn], bn, push_abn, mix)
        xp = p(x, 3.3, ["vdd", drive], mix, None, drive)

    # Draw the tap splitters
    # Both taps' devices alternate in mirrored order (outputs b_t a_t a_c b_c, then pass b a, middle a b, input b a),
    # so each tap's output, middle and input tracks are as long as the other tap's.
    ta, tb = ("t_mid_a", side), ("t_mid_b", side)
    ca, cb = ("c_mid_a", side), ("c_mid_b", side)
    ia, ib = ("inverted_a", side), ("inverted_b", side)
    xn = xp = (max(xn, xp) + 0.6) if step > 0 else (min(xn, xp) - 0.6)
    for out, mid in ((bt, tb), (at, ta), (ac, ca), (bc, cb)):
        xn = n(xn, 3.78, ["vss", out, "vss"], mid, out, "vss", nf=2)
        xp = p(xp, 3.3, ["vdd", out] * 3 + ["vdd"], mid, None, out, nf=6)
    xn = xp = (max(xn, xp) + 0.6) if step > 0 else (min(xn, xp) - 0.6)
    for inverted, mid in ((ib, tb), (ia, ta)):
        xn = n(xn, 0.84, [inverted, mid], "vdd", inverted, mid)
        xp = p(xp, 2.52, [inverted, mid], "vss", mid, inverted)
    for inverted, mid in ((ia, ca), (ib, cb)):
        xn = n(xn, 1.26, ["vss", mid], inverted, mid, "vss")
        xp = p(xp, 3.3, ["vdd", mid], inverted, None, mid)
    for tap, inverted in ((tap_b, ib), (tap_a, ia)):
        xn = n(xn, 1.68, ["vss", inverted], tap, inverted, "vss")
        xp = p(xp, 2.2, ["vdd", inverted, "vdd"], tap, None, inverted, nf=2)
    return xn, xp


def det_logic(cell, pins, x):
    """Strobe buffers, strongarm and SR latch, left to right from x."""
    def n(x, w, columns, gate, top=None, bottom=None, l=0.15, nf=1):
        return place(cell, pins, det_track, x, w, l, nf, False, columns, gate, top, bottom)

    def p(x, w, columns, gate, top=None, bottom=None, nf=1):
        return place(cell, pins, det_track, x, w, 0.15, nf, True, columns, gate, top, bottom, ptop=DET_PTOP)

    xn = xp = x
    for source, out, wn, wp in (("strobe", "strobe_b", 0.42, 1.1), ("strobe_b", "clock", 1.0, 2.6)):
        xn = n(xn, wn, ["vss", out], source, out, "vss")
        xp = p(xp, wp, ["vdd", out], source, None, out)

    # Draw the strongarm
    xn = n(xn, 4.0, ["vss", "tail", "vss"], "clock", "tail", "vss", nf=2)
    xn = n(xn, 4.0, ["node_n", "tail", "node_n"], "sense_p", "node_n", "tail", l=0.18, nf=2)
    xn = n(xn, 4.0, ["node_p", "tail", "node_p"], "sense_n", "node_p", "tail", l=0.18, nf=2)
    xn = n(xn, 2.0, ["decide_n", "node_n", "decide_n"], "decide_p", "decide_n", "node_n", nf=2)
    xn = n(xn, 2.0, ["decide_p", "node_p", "decide_p"], "decide_n", "decide_p", "node_p", nf=2)
    for out, gate, w in (("decide_n", "decide_p", 2.0), ("decide_p", "decide_n", 2.0), ("decide_n", "clock", 1.2),
                         ("decide_p", "clock", 1.2), ("node_n", "clock", 0.84), ("node_p", "clock", 0.84)):
        xp = p(xp, w, ["vdd", out], gate, None, out)

    # Draw the SR latch
    for out, gate, w in (("set_b", "decide_n", 0.42), ("reset_b", "decide_p", 0.42), ("set_mid", "decide_n", 0.42),
                         ("up", "reset_b", 1.0), ("reset_mid", "decide_p", 0.42), ("up_b", "set_b", 1.0)):
        xn = n(xn, w, ["vss", out], gate, out, "vss")
    xn = n(xn, 0.42, ["up", "set_mid"], "up_b", "up", "set_mid")
    xn = n(xn, 0.42, ["up_b", "reset_mid"], "up", "up_b", "reset_mid")
    for out, gate, w in (("set_b", "decide_n", 0.84), ("reset_b", "decide_p", 0.84), ("up", "decide_n", 1.0),
                         ("up", "up_b", 0.42), ("up_b", "decide_p", 1.0), ("up_b", "up", 0.42)):
        xp = p(xp, w, ["vdd", out], gate, None, out)
    return max(xn, xp)


def clashes(nets, track, gap=0.8):
    """Pairs of nets whose tracks share a height and come within gap of each other."""
    spans = []
    for net, places in nets.items():
        xs = [place[0] for place in places]
        spans.append((round(track(base(net)), 3), min(xs), max(xs), net))
    found = []
    for i, (y1, lo1, hi1, net1) in enumerate(spans):
        for y2, lo2, hi2, net2 in spans[i + 1:]:
            if y1 == y2 and lo2 < hi1 + gap and lo1 < hi2 + gap:
                found.append((net1, net2))
    return found


def phase_detector(lib, routes=None):
    cell = lib.new_cell("dll_phase_detector")
    pins = []
    centre = 0.0

    # Fold the mixer resistors below the centre
    filters = {"ref": [], "late": []}
    for side, step in (("ref", -1), ("late", 1)):
        for k in range(4):
            x = centre + step * (1.2 + RES_PITCH * k) - (RES_WIDTH if step < 0 else 0)
            flip = (k % 2 == 0) == (step < 0)
            filters[side].append(high_po_u(cell, pins, x, (f"drive{k}", side), ("filter", side), flip))
    bank = (centre - 1.2 - RES_PITCH * 3 - RES_WIDTH - 0.6, centre + 1.2 + RES_PITCH * 3 + RES_WIDTH + 0.6)
    bottom = RES_TOP - 2.16 - RES_LEG - 0.35
    box(cell, URPM, bank[0], bottom - 0.4, bank[1], RES_TOP + 0.3)
    box(cell, PSDM, bank[0], bottom - 0.4, bank[1], RES_TOP + 0.3)

    # Draw both mixer sides outward
    ref_n, ref_p = det_side(cell, pins, "ref", bank[0] - 0.8, -1)
    late_n, late_p = det_side(cell, pins, "late", bank[1] + 0.8, 1)
    right = det_logic(cell, pins, max(late_n, late_p) + 2.0) + 1.5

    # Put the swap buffers at the far left
    # The sense lines run right and the swap lines left, so the taps of both sides cross two long tracks.
    xn = xp = min(ref_n, ref_p) - 1.0
    for source, out in (("swap_b", "swap_on"), ("swap", "swap_b")):
        xn = place_left(cell, pins, det_track, xn, 1.26, 0.15, 1, False, ["vss", out], source, out, "vss")
        xp = place_left(cell, pins, det_track, xp, 3.3, 0.15, 1, True, ["vdd", out], source, None, out, ptop=DET_PTOP)
    left = min(xn, xp) - 1.5

    # Hang the filter capacitors beside the bank
    y_cap = RES_TOP - 2.9 - 17.0
    for side, x_cap in (("ref", bank[0] - 3.0 - 17.0), ("late", bank[1] + 3.0)):
        mim(cell, x_cap, y_cap, 17.0, 17.0)
        heads = filters[side]
        for x in heads:
            stack(cell, x, RES_TOP - 1.08, 4)
        box(cell, M4, min(heads + [x_cap]) - 0.25, RES_TOP - 1.33, max(heads + [x_cap + 17.0]) + 0.25, RES_TOP - 0.83)
        box(cell, M4, x_cap + 7.0, y_cap + 17.0, x_cap + 10.0, RES_TOP - 0.83)
        box(cell, M3, x_cap - 0.14, y_cap - 0.14, x_cap + 17.14, Y_VSS - 0.35)
        for xs in (x_cap + 2.0, x_cap + 15.0):
            box(cell, M1, xs - 0.3, Y_VSS - 0.9, xs + 0.3, Y_VSS + 0.3)
            stack(cell, xs, Y_VSS - 0.6, 3)

    # Draw rails and well
    tap_strip(cell, left, right, Y_VSS, False)
    tap_strip(cell, left, right, DET_PTOP + 0.72, True)
    box(cell, NWELL, left - 0.3, DET_PTOP - 5.0, right + 0.3, DET_PTOP + 0.72 + 0.8)
    pins.append((right - 0.6, Y_VSS + 0.3, "vss"))
    pins.append((right - 1.2, DET_PTOP + 1.02, "vdd"))

    # Route the channel
    # Tracks that share a slot must stay apart, or two nets would merge.
    nets = route(cell, pins, det_track)
    if clashes(nets, det_track):
        raise ValueError(f"tracks of one slot touch: {clashes(nets, det_track)}")
    if routes is not None:
        routes.update(nets)

    # Hang a capacitor under each sense track, below the comparator
    # They damp the strongarm's kick-back and the tap edges coupled onto the sense nodes, which sit behind a few kohm
    # of swap switch. A larger pair costs the crossed decision gain in the bench, because it shares its charge with
    # the filters at the swap.
    x_sense = max(p[0] for p in nets["sense_n"]) - 0.6
    for net, x_stub in (("sense_n", x_sense), ("sense_p", x_sense - SENSE_CAP - 2.5)):
        if not min(p[0] for p in nets[net]) < x_stub < max(p[0] for p in nets[net]) + 0.25:
            raise ValueError(f"the {net} capacitor lies off its track")
        x_cap, y_cap = x_stub - SENSE_CAP / 2, RES_TOP - 2.9 - SENSE_CAP
        mim(cell, x_cap, y_cap, SENSE_CAP, SENSE_CAP)
        via3(cell, x_stub, det_track(net))
        box(cell, M4, x_stub - 0.25, y_cap + SENSE_CAP - 0.5, x_stub + 0.25, det_track(net))
        box(cell, M3, x_cap - 0.14, y_cap - 0.14, x_cap + SENSE_CAP + 0.14, Y_VSS - 0.35)
        for xs in (x_cap + 1.0, x_cap + SENSE_CAP - 1.0):
            box(cell, M1, xs - 0.3, Y_VSS - 0.9, xs + 0.3, Y_VSS + 0.3)
            stack(cell, xs, Y_VSS - 0.6, 3)

    # Shield the filter and sense tracks
    spans = [p[0] for net in (("filter", "ref"), ("filter", "late"), "sense_p", "sense_n") for p in nets[net]]
    for name in SHIELDS:
        y = det_track(name)
        box(cell, M3, min(spans) - 0.8, y - 0.25, max(spans) + 0.8, y + 0.25)
        via2(cell, centre, y, pad3=False)
    via1(cell, centre, Y_VSS + 0.3)
    vertical(cell, centre, Y_VSS + 0.3, det_track("shield_sense_hi"))

    # Label the ports
    for net, text in ((("tap_a", "ref"), "ckd0"), (("tap_b", "ref"), "ckd90"), (("tap_a", "late"), "ckd225"),
                      (("tap_b", "late"), "ckd315"), ("swap", "swap"), ("strobe", "strobe"), ("up", "up")):
        label(cell, M3, text, min(p[0] for p in nets[net]), det_track(base(net)))
    label(cell, M1, "vss", left + 0.5, Y_VSS + 0.3)
    label(cell, M1, "vdd", left + 0.5, DET_PTOP + 1.02)
    return cell


def plot(cells, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    # Pick plotted layers
    colours = [(NWELL, "#d8d8a0"), (DIFF, "#3a9a3a"), (TAP, "#2a6a2a"), (POLY, "#c03030"), (LI, "#9a70c0"),
               (M1, "#3060c0"), (M2, "#c070c0"), (M3, "#40b0b0"), (CAPM, "#e0a030"), (M4, "#808080")]
    figure, axes = plt.subplots(1, len(cells), figsize=(6 * len(cells), 5), squeeze=False)
    for ax, cell in zip(axes[0], cells):
        for layer, colour in colours:
            shapes = [p.points for p in cell.polygons if (p.layer, p.datatype) == layer]
            ax.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor="none", alpha=0.45))
        (x1, y1), (x2, y2) = cell.bounding_box()
        ax.set_xlim(x1 - 1, x2 + 1)
        ax.set_ylim(y1 - 1, y2 + 1)
        ax.set_aspect("equal")
        ax.set_title(f"{cell.name}, {x2 - x1:.0f} x {y2 - y1:.0f} um", fontsize=9)
        ax.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description="Draw the DLL's layout cells")
    parser.add_argument("--out", default="build/layout")
    parser.add_argument("--png", default=None, help="also plot the cells into this PNG")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)

    # Write one GDS a cell
    cells = []
    for draw in (delay_line, bias_dac, phase_detector):
        lib = gdstk.Library("dll", unit=1e-6, precision=1e-9)
        cell = draw(lib)
        path = os.path.join(args.out, f"{cell.name}.gds")
        lib.write_gds(path)
        cells.append(cell)
        print(f"wrote {path}")

    if args.png:
        plot(cells, args.png)


if __name__ == "__main__":
    main()
