#!/usr/bin/env python3
# =============================================================================
# delay_loop.py
# Drawn delay loop, klayout.db shapes
# =============================================================================

# Two rows of eleven tiles. Row 1 is two dummies, elements 1 to 8 and a
# dummy; row 2 is mirrored left to right and holds a dummy, the start gate,
# elements 16 to 9 and a dummy. Every transistor conducts vertically, so the
# mirror keeps every native device in one orientation. A hop is a 2a metal 2
# jumper at the top of the tiles, or at the right end a 2a wire across the
# gap between the rows; the start gate's output crosses a full tile height
# to close the loop.

import math
import sys
from collections import defaultdict

import klayout.db as db

# Device sizes in um, from analog/delay_element.spice and analog/delay_loop.spice
PLAIN_P_W, PLAIN_P_L = 0.84, 0.35    # xplain_p   pfet_01v8_lvt
STARVE_P_W, STARVE_P_L = 0.84, 0.35  # xstarve_p  pfet_01v8_lvt
FLOOR_W, FLOOR_L = 0.42, 5.0         # xfloor1..3 nfet_g5v0d10v5, in series
FLOOR_SEGMENTS = 3
PLAIN_N_W, PLAIN_N_L = 0.42, 0.5     # xplain_n   nfet_01v8
STARVE_W, STARVE_L = 0.42, 3.8       # xstarve    nfet_05v0_nvt (native)
DEGEN_W, DEGEN_L = 0.35, 75.0        # xdegen     res_high_po
STARVE_N_W, STARVE_N_L = 0.42, 0.5   # xstarve_n  nfet_01v8
HOLD_P_W, HOLD_P_L = 0.42, 0.15      # start gate xhold_p  pfet_01v8
START_N_W, START_N_L = 0.84, 0.15    # start gate xstart_n nfet_01v8
START_N_Y = 1.15                     # bottom of the start switch's diffusion
DEGEN_PIECES = 3                     # straight res_high_po pieces in series (odd: src on top, sw below)

LAYER = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44), li=(67, 20),
             mcon=(67, 44), met1=(68, 20), via=(68, 44), met2=(69, 20), via2=(69, 44), met3=(70, 20),
             nsdm=(93, 44), psdm=(94, 20), npc=(95, 20), hvi=(75, 20), hvntm=(125, 20), lvtn=(125, 44),
             rpm=(86, 20), polyres=(66, 13))
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

ROW = 0.29          # a contact row across a diffusion: licon with 0.06 to the gate on each side
NATIVE_ROW = 0.45   # a row beside a native gate: Magic takes channels within 0.35 um of a thick nfet as thick
A = 0.5             # strap centre from the tile's side; a hop is 2 A
GAP = 2 * A         # between the rows, so the turning hop is as long as the others
STRAP = 0.28        # met2 strap width
X_F = 1.75          # left side of the column of nfets
RES_X = 3.4         # left side of the first resistor piece
RES_PITCH = 0.8
HEAD = 2.08         # resistor head: 2.0 um licon and 0.08 um of poly beyond it


def snap(value):
    return round(value * 200) / 200


class Tile:
    """Boxes by layer, in um."""

    def __init__(self):
        self.boxes = defaultdict(db.Region)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1, y0, y1 = sorted((x0, x1)) + sorted((y0, y1))
        self.boxes[layer].insert(db.Box(*(round(snap(v) * 1000) for v in (x0, y0, x1, y1))))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def up(self, x, y, top="met1", base="li"):
        """Cuts and pads from li (or met1) at (x, y) up to met1, met2 or met3."""
        if base == "li":
            self.square("mcon", x, y, 0.17)
        self.square("met1", x, y, 0.32)
        if top in ("met2", "met3"):
            self.square("via", x, y, 0.15)
            self.square("met2", x, y, 0.32)
        if top == "met3":
            self.square("via2", x, y, 0.2)
            self.square("met2", x, y, 0.38)
            self.square("met3", x, y, 0.5)

    def write(self, cell):
        layout = cell.layout()
        for name, region in self.boxes.items():
            cell.shapes(layout.layer(*LAYER[name])).insert(region.merged())


def strip(t, x, y, gates, kind):
    """A vertical diffusion at (x, y) crossed by gates, bottom to top. Each gate is a dict: w, l, pad ("L", "R"
    or None), at (pad centre above the gate's bottom; default its middle), native, lvt. Returns the rows'
    centres and each gate's pad centre."""
    rows = [ROW] + [NATIVE_ROW if gates[i]["native"] or gates[i + 1]["native"] else ROW for i in range(len(gates) - 1)] + [ROW]
    centres, pads, top = [], [], y
    for i, gate in enumerate(gates):
        centres.append(top + rows[i] / 2)
        g0 = top + rows[i]
        g1 = g0 + gate["l"]
        w = gate["w"]
        t.box("diff", x, top, x + w, g1 + rows[i + 1])
        left, right = (0.155 if gate["pad"] == "L" else 0.13), (0.155 if gate["pad"] == "R" else 0.13)
        t.box("poly", x - left, g0, x + w + right, g1)
        if gate["pad"]:
            cy = g0 + gate.get("at", gate["l"] / 2)
            edge, sign = (x, -1) if gate["pad"] == "L" else (x + w, 1)
            t.box("poly", edge + sign * 0.155, cy - 0.165, edge + sign * 0.485, cy + 0.165)
            cx = edge + sign * 0.32
            t.square("licon", cx, cy, 0.17)
            t.square("npc", cx, cy, 0.37)
            t.box("li", cx - 0.165, cy - 0.085, cx + 0.165, cy + 0.085)
            pads.append((snap(cx), snap(cy)))
        else:
            pads.append(None)
        if gate["native"]:
            t.box("lvtn", x - 0.18, g0 - 0.18, x + w + 0.18, g1 + 0.18)
        if gate.get("lvt"):
            t.box("lvtn", x - 0.18, g0 - 0.18, x + w + 0.18, g1 + 0.18)
        top = g1
    centres.append(top + rows[-1] / 2)
    bottom_end = top + rows[-1]
    widths = [gates[0]["w"]] + [min(a["w"], b["w"]) for a, b in zip(gates, gates[1:])] + [gates[-1]["w"]]
    for cy, w in zip(centres, widths):
        count = max(1, int((w - 0.08 + 0.17) // 0.34))
        first = x + (w - (2 * count - 1) * 0.17) / 2
        for n in range(count):
            t.box("licon", first + 0.34 * n, cy - 0.085, first + 0.34 * n + 0.17, cy + 0.085)
        t.box("li", first - 0.08, cy - 0.085, first + (2 * count - 1) * 0.17 + 0.08, cy + 0.085)
    wide = max(g["w"] for g in gates)
    implant = "psdm" if kind == "p" else "nsdm"
    t.box(implant, x - 0.125, y - 0.125, x + wide + 0.125, bottom_end + 0.125)
    if kind == "hv":
        for layer in ("hvi", "hvntm"):
            t.box(layer, x - 0.185, y - 0.185, x + wide + 0.185, bottom_end + 0.185)
    return [snap(c) for c in centres], pads


def gate(w, l, pad=None, at=None, native=False, lvt=False):
    found = dict(w=w, l=l, pad=pad, native=native, lvt=lvt)
    if at is not None:
        found["at"] = at
    return found


def resistor(t, x, y, pieces, length, w):
    """Straight res_high_po pieces side by side from x, bodies from y + HEAD. Returns each piece's
    (bottom head, top head) centres."""
    body = length / pieces
    heads = []
    for n in range(pieces):
        x0 = x + n * RES_PITCH
        cx = x0 + w / 2
        t.box("poly", x0, y, x0 + w, y + 2 * HEAD + body)
        t.box("polyres", x0, y + HEAD, x0 + w, y + HEAD + body)
        for y0 in (y + 0.08, y + HEAD + body):
            t.box("licon", cx - 0.095, y0, cx + 0.095, y0 + 2.0)
        t.box("li", x0, y, x0 + w, y + HEAD + 0.08)
        t.box("li", x0, y + HEAD + body - 0.08, x0 + w, y + 2 * HEAD + body)
        heads.append(((snap(cx), snap(y + HEAD / 2)), (snap(cx), snap(y + HEAD + body + HEAD / 2))))
    x1 = x + (pieces - 1) * RES_PITCH + w
    t.box("rpm", x - 0.2, y - 0.2, x1 + 0.2, y + 2 * HEAD + body + 0.2)
    t.box("psdm", x - 0.11, y - 0.11, x1 + 0.11, y + 2 * HEAD + body + 0.11)
    t.box("npc", x - 0.095, y - 0.095, x1 + 0.095, y + 2 * HEAD + body + 0.095)
    return heads


def rails(t, width, height):
    """vss on a p-tap at the bottom, vdd on an n-tap in the n-well at the top, both on met1."""
    for y0, tap, implant in ((0.0, 0.13, "psdm"), (height - 0.6, height - 0.54, "nsdm")):
        t.box("tap", 0.2, tap, width - 0.2, tap + 0.41)
        t.box(implant, 0, tap - 0.125, width, tap + 0.535)
        t.box("li", 0, tap + 0.07, width, tap + 0.34)
        t.box("met1", 0, y0, width, y0 + 0.6)
        x = 0.3
        while x + 0.17 <= width - 0.3:
            t.box("licon", x, tap + 0.12, x + 0.17, tap + 0.29)
            x += 0.34
        x = 0.095
        while x + 0.17 <= width - 0.095:
            t.box("mcon", x, tap + 0.12, x + 0.17, tap + 0.29)
            x += 0.36
    t.box("nwell", 0, height - 2.07, width, height + 0.05)


def tile_size():
    body = DEGEN_L / DEGEN_PIECES
    floor_span = FLOOR_SEGMENTS * FLOOR_L + (FLOOR_SEGMENTS - 1) * ROW
    thick = 2 * ROW + NATIVE_ROW + floor_span + STARVE_L
    thin = 3 * ROW + STARVE_N_L + PLAIN_N_L
    start = 2 * ROW + START_N_L
    column = 2.9 + thick + 0.735 + thin + 0.3 + start + START_N_Y  # the start tile's transistors, top to bottom
    height = math.ceil(max(1.2 + 2 * HEAD + body + 2.85, column) * 100) / 100  # H / 2 stays on the grid
    resistors = RES_X + (DEGEN_PIECES - 1) * RES_PITCH + DEGEN_W + 0.2
    pull_ups = X_F + PLAIN_P_W + 0.4 + STARVE_P_W + 0.9 + HOLD_P_W  # the start tile's pfet row
    width = snap(max(resistors, pull_ups) + 0.4 + A + STRAP / 2)
    return width, height


def element(layout, role):
    """One tile: role "element", "dummy" (every device shorted) or "start" (the start gate)."""
    W, H = tile_size()
    t = Tile()
    rails(t, W, H)
    real = role != "dummy"

    # Pull-ups: two pfet_01v8_lvt side by side, sources up to vdd, one poly gate, pad on the left
    p_top = H - 0.9
    p_y = p_top - 2 * ROW - max(PLAIN_P_L, STARVE_P_L)
    x_p2 = X_F + PLAIN_P_W + 0.4
    rows_p1, pads_p1 = strip(t, X_F, p_top - 2 * ROW - PLAIN_P_L, [gate(PLAIN_P_W, PLAIN_P_L, "L", lvt=True)], "p")
    rows_p2, _ = strip(t, x_p2, p_top - 2 * ROW - STARVE_P_L, [gate(STARVE_P_W, STARVE_P_L, lvt=True)], "p")
    t.box("poly", X_F + PLAIN_P_W, p_top - ROW - min(PLAIN_P_L, STARVE_P_L), x_p2, p_top - ROW)
    t.box("lvtn", X_F - 0.18, p_y + ROW - 0.18, x_p2 + STARVE_P_W + 0.18, p_top - ROW + 0.18)
    for x, w in ((X_F, PLAIN_P_W), (x_p2, STARVE_P_W)):
        t.box("li", x + w / 2 - 0.085, p_top - ROW / 2, x + w / 2 + 0.085, H - 0.3)  # sources to the n-tap
    drain_y = rows_p1[0]
    p_right = x_p2 + STARVE_P_W
    if role == "start":
        x_h = x_p2 + STARVE_P_W + 0.9
        rows_h, pads_h = strip(t, x_h, p_top - 2 * ROW - HOLD_P_L, [gate(HOLD_P_W, HOLD_P_L, "L")], "p")
        t.box("li", x_h + HOLD_P_W / 2 - 0.085, p_top - ROW / 2, x_h + HOLD_P_W / 2 + 0.085, H - 0.3)
        p_right = x_h + HOLD_P_W
    t.box("psdm", X_F - 0.125, p_top - 2 * ROW - max(PLAIN_P_L, STARVE_P_L, HOLD_P_L) - 0.125, p_right + 0.125, p_top + 0.125)
    if real:
        px, py = pads_p1[0]
        t.up(px, py, "met2")
        t.box("met2", A - STRAP / 2, py - 0.16, px, py + 0.16)
        # drains: li down out of the diffusion, then met1 to the out strap
        route = drain_y - 0.4
        drains = [X_F + PLAIN_P_W / 2, x_p2 + STARVE_P_W / 2] + ([x_h + HOLD_P_W / 2] if role == "start" else [])
        for x in drains:
            t.box("li", x - 0.085, route - 0.085, x + 0.085, drain_y)
            t.up(x, route)
        if role == "start":
            t.box("li", drains[-1] - 0.085, route, drains[-1] + 0.085, rows_h[0])
        t.box("met1", drains[0], route - 0.16, W - A, route + 0.16)
        t.up(W - A, route, "met2", "met1")
    else:  # gates, drains and sources on vdd
        px, py = pads_p1[0]
        t.box("li", px - 0.165, drain_y - 0.085, px + 0.165, rows_p1[1] + 0.085)
        t.box("li", px - 0.165, drain_y - 0.085, x_p2 + 0.3, drain_y + 0.085)
        t.box("li", px - 0.165, rows_p1[1] - 0.085, x_p2 + 0.3, rows_p1[1] + 0.085)

    # Thick nfets: floor (drain up) and native (drain down) in one diffusion, sharing out
    hv_top = H - 2.9
    floor_span = FLOOR_SEGMENTS * FLOOR_L + (FLOOR_SEGMENTS - 1) * ROW
    hv_y = hv_top - (2 * ROW + NATIVE_ROW + floor_span + STARVE_L)
    floors = [gate(FLOOR_W, FLOOR_L) for _ in range(FLOOR_SEGMENTS - 1)] + [gate(FLOOR_W, FLOOR_L, "L", at=FLOOR_L - 0.4)]
    rows_hv, pads_hv = strip(t, X_F, hv_y, floors + [gate(STARVE_W, STARVE_L, "R", at=STARVE_L - 0.45, native=True)], "hv")
    fmid_hv, *floor_inner, out_hv, src = rows_hv
    pads_hv = [pads_hv[FLOOR_SEGMENTS - 1], pads_hv[-1]]
    # the floor segments' gates joined beside the diffusion
    t.box("poly", X_F - 0.3, hv_y + ROW, X_F - 0.13, hv_y + ROW + floor_span)
    # Thin switches: starve_n (drain sw down) and plain_n (drain fmid up) sharing vss
    lv_top = hv_y - 0.185 - 0.55
    lv_y = lv_top - 3 * ROW - STARVE_N_L - PLAIN_N_L
    rows_lv, pads_lv = strip(t, X_F, lv_y, [gate(STARVE_N_W, STARVE_N_L, "L"), gate(PLAIN_N_W, PLAIN_N_L, "L")], "n")
    sw, vss_lv, fmid_lv = rows_lv
    xc = X_F + FLOOR_W / 2
    t.box("li", xc - 0.085, fmid_lv, xc + 0.085, fmid_hv)                      # fmid
    t.box("li", 0.88, vss_lv - 0.085, X_F + 0.1, vss_lv + 0.085)               # vss row to the rail
    t.box("li", 0.88, 0.3, 1.05, vss_lv + 0.085)
    tap_y0, tap_y1 = hv_y + 0.5, hv_y + floor_span - 1.5
    t.box("tap", 0.82, tap_y0, 1.11, tap_y1)
    t.box("psdm", 0.695, tap_y0 - 0.125, 1.235, tap_y1 + 0.125)
    t.box("li", 0.88, vss_lv, 1.05, tap_y1 - 0.1)
    y = tap_y0 + 0.2
    while y + 0.17 <= tap_y1 - 0.2:
        t.box("licon", 0.88, y, 1.05, y + 0.17)
        y += 0.5

    # Degeneration resistor: pieces from sw (first piece, bottom) to src (last piece, top)
    body = DEGEN_L / DEGEN_PIECES
    res_y = src + 0.2 - 2 * HEAD - body
    order = resistor(t, RES_X, res_y, DEGEN_PIECES, DEGEN_L, DEGEN_W)  # the piece next to the nfets ends at src
    for n in range(DEGEN_PIECES - 1):
        (b0, t0), (b1, t1) = order[n], order[n + 1]
        y_join = b0[1] if n % 2 == 0 else t0[1]
        t.box("li", b0[0], y_join - 0.3, b1[0], y_join + 0.3)
    t.box("li", xc, src - 0.085, order[0][1][0], src + 0.085)                  # src
    sw_head = order[-1][0]
    t.up(xc, sw)
    t.up(sw_head[0], sw_head[1] + 0.7)
    t.box("met1", xc, sw - 0.16, sw_head[0] + 0.16, sw + 0.16)                   # sw
    t.box("met1", sw_head[0] - 0.16, sw_head[1] + 0.7, sw_head[0] + 0.16, sw)

    if real:
        # in strap, and the switches' gates on it
        t.box("met2", A - STRAP / 2, 0, A + STRAP / 2, H)
        for px, py in pads_lv:
            t.up(px, py)
            t.box("met1", A - 0.16, py - 0.16, px, py + 0.16)
            t.square("via", A, py, 0.15)
            t.square("met2", A, py, 0.32)
        # floor gate to vdd
        px, py = pads_hv[0]
        t.up(px, py)
        t.box("met1", 0.86, py - 0.16, px, py + 0.16)
        t.box("met1", 0.86, py - 0.16, 1.1, H - 0.3)
        # native gate to the vctrl bus (met3)
        px, py = pads_hv[1]
        t.up(px, py, "met3")
        # out strap from the thick drains to the top (the start gate's to the bottom)
        t.up(xc, out_hv, "met2")
        bottom = 0 if role == "start" else out_hv - 0.16
        t.box("met2", W - A - STRAP / 2, bottom, W - A + STRAP / 2, H)
        if role == "element":
            t.box("met2", xc, out_hv - 0.16, W - A, out_hv + 0.16)
    else:
        for y in (sw, vss_lv, fmid_lv, fmid_hv, *floor_inner, out_hv, src):
            t.box("li", X_F - 0.485, y - 0.085, xc, y + 0.085)
        t.box("li", X_F - 0.485, sw - 0.085, X_F - 0.155, src + 0.085)
        px, py = pads_hv[1]
        t.box("li", px - 0.165, py, px + 0.005, src + 0.085)

    if role == "start":
        # start_n below the switches: drain n0 down to the out strap, source stack up to the thick drains
        sn_y = START_N_Y
        rows_s, pads_s = strip(t, X_F, sn_y, [gate(START_N_W, START_N_L, "L")], "n")
        n0, stack = rows_s
        t.up(X_F + 0.3, n0)
        t.box("met1", X_F + 0.3, n0 - 0.16, W - A, n0 + 0.16)
        t.up(W - A, n0, "met2", "met1")
        x_s = X_F + START_N_W - 0.17
        t.box("li", X_F + 0.2, stack - 0.085, x_s + 0.085, stack + 0.085)
        t.box("li", x_s - 0.085, stack - 0.085, x_s + 0.085, stack + 0.4)
        t.up(x_s, stack + 0.05, "met2")
        t.box("nsdm", X_F - 0.125, stack, X_F + max(START_N_W, STARVE_N_W, PLAIN_N_W) + 0.125, lv_y)
        t.box("met2", x_s - 0.16, stack, x_s + 0.16, out_hv)
        t.box("met2", xc, out_hv - 0.16, x_s + 0.16, out_hv + 0.16)
        # start: hold_p's gate down a met2 line to met3 at mid height, across, and down to start_n's gate
        hx, hy = pads_h[0]
        sx, sy = pads_s[0]
        t.up(hx, hy, "met2")
        t.box("met2", hx - 0.16, H / 2, hx + 0.16, hy)
        line = 1.3
        for x in (hx, line):
            t.square("via2", x, H / 2, 0.2)
            t.square("met2", x, H / 2, 0.38)
        t.box("met3", line - 0.25, H / 2 - 0.25, hx + 0.25, H / 2 + 0.25)
        t.box("met2", line - 0.16, sy, line + 0.16, H / 2)
        t.up(sx, sy)
        t.square("via", line, sy, 0.15)
        t.box("met1", line - 0.16, sy - 0.16, sx, sy + 0.16)
        t.square("met2", line, sy, 0.32)

    cell = layout.create_cell({"element": "delay_element", "dummy": "delay_dummy", "start": "delay_start"}[role])
    t.write(cell)
    return cell, dict(W=W, H=H, vctrl=pads_hv[1][1], start=(pads_h[0] if role == "start" else None))


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("delay_loop")
    cells = {role: element(layout, role) for role in ("element", "dummy", "start")}
    info = cells["element"][1]
    W, H = info["W"], info["H"]
    t = Tile()
    labels = []
    rows = [["dummy", "dummy"] + ["element"] * 8 + ["dummy"], ["dummy", "start"] + ["element"] * 8 + ["dummy"]]
    for r, names in enumerate(rows):
        for c, role in enumerate(names):
            x, y = c * W, r * (H + GAP)
            trans = db.DTrans(db.DTrans.M90, x + W, y) if r else db.DTrans(x, y)
            top.insert(db.DCellInstArray(cells[role][0].cell_index(), trans))
    jumper = H - 0.3
    # Row 1: element k in column k + 1; its output feeds element k + 1 in column k + 2
    for k in range(1, 8):
        xb = (k + 2) * W
        t.box("met2", xb - A, jumper - 0.16, xb + A, jumper + 0.16)
        labels.append(("met2", f"n{k}", xb, jumper))
    # Turn: element 8 (row 1, column 9) up to element 9 (row 2, column 9)
    xb = 10 * W - A
    t.box("met2", xb - STRAP / 2, H - 0.3, xb + STRAP / 2, H + GAP + 0.3)
    labels.append(("met2", "n8", xb, H + GAP / 2))
    # Row 2 runs leftwards: element 17 - c in column c; a hop at the boundary of columns c and c + 1
    y2 = H + GAP + jumper
    for c in range(2, 10):
        xb = c * W
        t.box("met2", xb - A, y2 - 0.16, xb + A, y2 + 0.16)
        labels.append(("met2", f"n{18 - c}" if c > 2 else "n16", xb, y2))
    # Closing wire: the start gate's output strap (row 2, column 1, at its left) across the gap to element 1
    yg = H + GAP / 2
    t.box("met2", W + A - STRAP / 2, yg - STRAP / 2, W + A + STRAP / 2, H + GAP + 0.3)
    t.box("met2", W + A - STRAP / 2, yg - STRAP / 2, 2 * W + A + STRAP / 2, yg + STRAP / 2)
    t.box("met2", 2 * W + A - STRAP / 2, H - 0.3, 2 * W + A + STRAP / 2, yg + STRAP / 2)
    labels.append(("met2", "n0", 1.5 * W, yg))
    # vctrl: a met3 bus along each row, joined at the right end
    total = 11 * W
    for r in range(2):
        y = r * (H + GAP) + info["vctrl"]
        t.box("met3", 0, y - 0.25, total, y + 0.25)
    xv = 10 * W + W / 2
    for y in (info["vctrl"], H + GAP + info["vctrl"]):
        t.square("via2", xv, y, 0.2)
        t.square("met2", xv, y, 0.38)
    t.box("met2", xv - 0.19, info["vctrl"], xv + 0.19, H + GAP + info["vctrl"])
    labels.append(("met3", "vctrl", 0.5, info["vctrl"]))
    # Supplies of the two rows joined in the left dummies' column; labels on row 1's rails
    for x, y0, y1 in ((1.5, 0.3, H + GAP + 0.3), (3.0, H - 0.3, 2 * H + GAP - 0.3)):
        t.box("met2", x - 0.16, y0, x + 0.16, y1)
        for y in (y0, y1):
            t.square("via", x, y, 0.15)
            t.square("met2", x, y, 0.32)
    labels += [("met1", "vss", 0.5, 0.3), ("met1", "vdd", 0.5, H - 0.3)]
    # start: from the start gate's line (mirrored in row 2, column 1) out to the left side on met3
    sx = W + (W - cells["start"][1]["start"][0])
    sy = H + GAP + H / 2
    t.square("via2", sx, sy, 0.2)
    t.square("met2", sx, sy, 0.38)
    t.box("met3", 0, sy - 0.25, sx + 0.25, sy + 0.25)
    labels.append(("met3", "start", 0.5, sy))
    t.write(top)
    for layer, text, x, y in labels:
        top.shapes(layout.layer(*LABEL[layer])).insert(db.DText(text, snap(x), snap(y)))
    layout.write(path)
    return W, H


if __name__ == "__main__":
    W, H = build(sys.argv[1])
    print(f"tile {W:.3f} x {H:.3f} um, cell {11 * W:.3f} x {2 * H + GAP:.3f} um")
