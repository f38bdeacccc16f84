import math
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "polyres": (66, 13), "rpm": (86, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
LABEL = 5
METALS = ["li", "met1", "met2", "met3"]

# contacted source or drain strip, gate to gate
STRIP = 0.29
# diffusion edge to the near edge of a gate-bar contact; the gate pads then clear the strip straps
GATE_OFFSET = 0.32
# diffusion edge to the near edge of a dummy's contact, clear of the next gate's end cap
DUMMY_OFFSET = 0.40

Row = namedtuple("Row", "strips gates bottom top gate_y")


def nm(value):
    return int(math.floor(value * 200 + 0.5)) * 5


def span(length, fingers, dummies=True):
    """Diffusion length of a row drawn by mos."""
    count = fingers + 2 * dummies
    return count * length + (count + 1) * STRIP


def rect(cell, layer, left, bottom, right, top):
    """One rectangle in um on a named layer."""
    index = cell.layout().layer(*LAYERS[layer])
    cell.shapes(index).insert(db.Box(nm(left), nm(bottom), nm(right), nm(top)))


def cuts(cell, layer, left, bottom, right, top, size, space):
    """As many square cuts as fit in the rectangle, centred in it; returns their extent."""
    pitch = size + space
    columns = max(1, int((right - left + space) / pitch + 1e-6))
    rows = max(1, int((top - bottom + space) / pitch + 1e-6))
    x0 = nm((left + right) / 2 - (columns * pitch - space) / 2) / 1000
    y0 = nm((bottom + top) / 2 - (rows * pitch - space) / 2) / 1000
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * pitch
            y = y0 + row * pitch
            rect(cell, layer, x, y, x + size, y + size)
    return x0, y0, x0 + columns * pitch - space, y0 + rows * pitch - space


def strap(cell, x, bottom, top):
    """Contacts, li and met1 up a diffusion strip centred on x."""
    _, low, _, high = cuts(cell, "licon", x - 0.085, bottom + 0.04, x + 0.085, top - 0.04, 0.17, 0.17)
    rect(cell, "li", x - 0.085, low - 0.08, x + 0.085, high + 0.08)
    _, low, _, high = cuts(cell, "mcon", x - 0.085, low - 0.08, x + 0.085, high + 0.08, 0.17, 0.19)

    # met1 grows to its minimum area on a narrow finger
    middle = (low + high) / 2
    half = max((high - low) / 2 + 0.06, 0.185)
    rect(cell, "met1", x - 0.115, middle - half, x + 0.115, middle + half)


def poly_contact(cell, left, bottom, right, top):
    """Poly pad with a row of contacts, nitride cut and li over them."""
    rect(cell, "poly", left, bottom, right, top)
    low, _, high, _ = cuts(cell, "licon", left + 0.05, bottom + 0.08, right - 0.05, top - 0.08, 0.17, 0.17)
    rect(cell, "npc", low - 0.1, bottom - 0.02, high + 0.1, top + 0.02)
    rect(cell, "li", low - 0.08, bottom + 0.08, high + 0.08, top - 0.08)


def mos(cell, device, x, y, width, length, fingers, gate="top", dummies=True):
    """Fingers sharing diffusion from (x, y), gates joined by a bar above or below; dummy end gates tie to the outer strips."""
    pmos = device.startswith("pfet")
    count = fingers + 2 * dummies
    pitch = length + STRIP
    right = x + span(length, fingers, dummies)
    top = y + width
    sign = 1 if gate == "top" else -1
    edge, far = (top, y) if gate == "top" else (y, top)

    # diffusion, implants and well
    rect(cell, "diff", x, y, right, top)
    rect(cell, "psdm" if pmos else "nsdm", x - 0.125, y - 0.125, right + 0.125, top + 0.125)
    if device.endswith("lvt"):
        rect(cell, "lvtn", x - 0.18, y - 0.18, right + 0.18, top + 0.18)
    if pmos:
        margin = max(0.18, (0.845 - width) / 2)
        rect(cell, "nwell", x - 0.18, y - margin, right + 0.18, top + margin)

    # source and drain strips
    strips = [x + STRIP / 2 + i * pitch for i in range(count + 1)]
    for middle in strips:
        strap(cell, middle, y, top)

    # gates and their bar
    bar_near = edge + sign * (GATE_OFFSET - 0.08)
    bar_far = bar_near + sign * 0.33
    first = x + STRIP + dummies * pitch
    last = first + (fingers - 1) * pitch + length
    grow = max(0.0, (0.27 - (last - first)) / 2)
    for i in range(fingers):
        left = first + i * pitch
        rect(cell, "poly", left, min(far - sign * 0.13, bar_far), left + length, max(far - sign * 0.13, bar_far))
    poly_contact(cell, first - grow, min(bar_near, bar_far), last + grow, max(bar_near, bar_far))
    gate_y = (bar_near + bar_far) / 2

    # dummies, gate tied to the outer strip
    if dummies:
        for left, outer in ((x + STRIP, strips[0]), (right - STRIP - length, strips[-1])):
            middle = left + length / 2
            pad = max(length, 0.27) / 2
            near = far - sign * (DUMMY_OFFSET - 0.08)
            away = near - sign * 0.33
            rect(cell, "poly", left, min(edge + sign * 0.13, near), left + length, max(edge + sign * 0.13, near))
            poly_contact(cell, middle - pad, min(near, away), middle + pad, max(near, away))
            rect(cell, "li", min(outer, middle) - 0.085, min(near, away) + 0.08, max(outer, middle) + 0.085, max(near, away) - 0.08)
            rect(cell, "li", outer - 0.085, min(far + sign * 0.3, away + sign * 0.08), outer + 0.085, max(far + sign * 0.3, away + sign * 0.08))

    gates = [first + i * pitch + length / 2 for i in range(fingers)]
    return Row(strips, gates, y, top, gate_y)


def tap(cell, kind, left, bottom, right, top):
    """Substrate ("p") or n-well ("n") tap with contacts, li and met1 over the whole rectangle."""
    rect(cell, "tap", left, bottom, right, top)
    rect(cell, "psdm" if kind == "p" else "nsdm", left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
    if kind == "n":
        grow_x = max(0.18, (0.845 - (right - left)) / 2)
        grow_y = max(0.18, (0.845 - (top - bottom)) / 2)
        rect(cell, "nwell", left - grow_x, bottom - grow_y, right + grow_x, top + grow_y)
    along, across = (0.12, 0.06) if right - left >= top - bottom else (0.06, 0.12)
    cuts(cell, "licon", left + along, bottom + across, right - along, top - across, 0.17, 0.17)
    rect(cell, "li", left, bottom, right, top)
    cuts(cell, "mcon", left + 0.06, bottom + 0.06, right - 0.06, top - 0.06, 0.17, 0.19)
    rect(cell, "met1", left, bottom, right, top)


def via_stack(cell, x, y, bottom, top):
    """Cuts and pads centred on (x, y) from one of li, met1, met2 and met3 up to another."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    pads = {"li": (0.17, 0.33), "met1": (0.26, 0.32), "met2": (0.26, 0.32), "met3": (0.49, 0.49)}
    if "met3" in levels:
        pads["met2"] = (0.28, 0.37)
    for metal in levels:
        width, height = pads[metal]
        rect(cell, metal, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    for lower, cut, size in (("li", "mcon", 0.17), ("met1", "via", 0.15), ("met2", "via2", 0.2)):
        if lower in levels[:-1]:
            rect(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def port(cell, name, layer, x, y):
    """Net label on a metal's label layer, in the top cell."""
    number, _ = LAYERS[layer]
    cell.shapes(cell.layout().layer(number, LABEL)).insert(db.Text(name, nm(x), nm(y)))


# res_high_po of 0.35 um at the pitch and head length of the kit's own generator
RES_WIDTH = 0.35
RES_PITCH = 0.83
RES_HEAD = 2.08


def res_high_po(cell, x, y, length, segments=1, dummies=True):
    """W 0.35 um res_high_po from (x, y) as straight segments in series, with a dummy strip at each edge."""
    body = round(length / segments / 0.005) * 0.005
    height = body + 2 * RES_HEAD
    columns = segments + 2 * dummies
    first = 1 if dummies else 0
    right = x + (columns - 1) * RES_PITCH + RES_WIDTH

    # bodies and heads
    for column in range(columns):
        left = x + column * RES_PITCH
        rect(cell, "poly", left, y, left + RES_WIDTH, y + height)
        rect(cell, "polyres", left, y + RES_HEAD, left + RES_WIDTH, y + RES_HEAD + body)
        for bottom in (y, y + height - 2.16):
            rect(cell, "licon", left + 0.08, bottom + 0.08, left + 0.27, bottom + 2.08)
            rect(cell, "li", left, bottom, left + RES_WIDTH, bottom + 2.16)
    rect(cell, "psdm", x - 0.11, y - 0.11, right + 0.11, y + height + 0.11)
    rect(cell, "npc", x - 0.095, y - 0.095, right + 0.095, y + height + 0.095)
    rect(cell, "rpm", x - 0.46, y - 0.2, right + 0.46, y + height + 0.2)

    # series joins in li, alternately at the top and the bottom
    for step in range(segments - 1):
        left = x + (first + step) * RES_PITCH
        bottom = y + height - 2.16 if step % 2 == 0 else y
        rect(cell, "li", left, bottom, left + RES_PITCH + RES_WIDTH, bottom + 2.16)

    def head(column, top):
        left = x + column * RES_PITCH
        bottom = y + height - 2.16 if top else y
        cuts(cell, "mcon", left + 0.09, bottom + 0.06, left + 0.26, bottom + 2.1, 0.17, 0.19)
        rect(cell, "met1", left + 0.05, bottom + 0.03, left + 0.3, bottom + 2.135)
        return db.DBox(left + 0.05, bottom + 0.03, left + 0.3, bottom + 2.135)

    # chain ends and dummy heads on met1
    ends = [head(first, False), head(first + segments - 1, segments % 2 == 1)]
    spare = [head(column, top) for column in (0, columns - 1) for top in (False, True)] if dummies else []
    return ends, spare


# strip pitch of a minimum-length finger, which is also the block's column grid
PITCH = 0.44


def gate_via(cell, row, x):
    """Gate bar's li carried sideways to x, with a contact to met1 there."""
    middle = (row.gates[0] + row.gates[-1]) / 2
    rect(cell, "li", min(middle, x) - 0.085, row.gate_y - 0.085, max(middle, x) + 0.085, row.gate_y + 0.085)
    via_stack(cell, x, row.gate_y, "li", "met1")


def column(cell, x, bottom, top):
    rect(cell, "met1", x - 0.115, bottom, x + 0.115, top)


def wire(cell, layer, width, points):
    """Straight runs through the points, each grown by half the width at its ends so that corners fill."""
    half = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        rect(cell, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def split_gates(cell, x, y, width, length, sides):
    """nfet_01v8_lvt fingers on one diffusion with each gate contacted above or below as sides gives, and a dummy at each end tied to its outer strip."""
    pitch = length + STRIP
    runs = []
    start = 0
    while start < len(sides):
        end = start
        while end < len(sides) and sides[end] == sides[start]:
            end += 1
        row = mos(cell, "nfet_01v8_lvt", x + (start + 1) * pitch, y, width, length, end - start, gate=sides[start], dummies=False)
        runs.append((sides[start], row))
        start = end

    # dummies, pads above the row
    for left, outer in ((x, x + STRIP / 2), (x + (len(sides) + 1) * pitch, x + STRIP / 2 + (len(sides) + 2) * pitch)):
        dummy = mos(cell, "nfet_01v8_lvt", left, y, width, length, 1, gate="top", dummies=False)
        middle = dummy.gates[0]
        rect(cell, "li", min(outer, middle) - 0.085, dummy.gate_y - 0.085, max(outer, middle) + 0.085, dummy.gate_y + 0.085)
        rect(cell, "li", outer - 0.085, y + width - 0.3, outer + 0.085, dummy.gate_y + 0.085)

    strips = [x + STRIP / 2 + i * pitch for i in range(len(sides) + 3)]
    return strips, runs


def sopxo_amp(layout):
    cell = layout.create_cell("sopxo_amp")
    nmos_y = 1.5
    pmos_y = nmos_y + 5.0
    nmos_x = (span(0.35, 30) - span(0.5, 6)) / 2
    nmos = mos(cell, "nfet_01v8_lvt", nmos_x, nmos_y, 4.0, 0.5, 6, gate="bottom")
    pmos = mos(cell, "pfet_01v8_lvt", 0.0, pmos_y, 10.0, 0.35, 30, gate="top")
    left = -0.3
    right = pmos.strips[-1] + STRIP / 2 + 0.3

    # taps and supply rails
    tap(cell, "p", left, 0.0, right, 0.29)
    rect(cell, "met1", left, 0.0, right, 0.5)
    rail = pmos.top + 0.95
    tap(cell, "n", left, rail, right, rail + 0.29)
    rect(cell, "met1", left, rail - 0.21, right, rail + 0.29)
    rect(cell, "nwell", left - 0.18, pmos.bottom - 0.18, right + 0.18, rail + 0.29)

    # sources to the rails, drains to xo
    xo_bottom, xo_top = pmos.bottom - 0.74, pmos.bottom - 0.24
    rect(cell, "met1", left, xo_bottom, right, xo_top)
    for i, x in enumerate(pmos.strips):
        if i % 2 or i in (0, len(pmos.strips) - 1):
            rect(cell, "met1", x - 0.115, pmos.bottom, x + 0.115, rail)
        else:
            rect(cell, "met1", x - 0.115, xo_bottom, x + 0.115, pmos.top)
    for i, x in enumerate(nmos.strips):
        if i % 2 or i in (0, len(nmos.strips) - 1):
            rect(cell, "met1", x - 0.115, 0.25, x + 0.115, nmos.top)
        else:
            rect(cell, "met1", x - 0.115, nmos.bottom, x + 0.115, xo_top)

    # gate buses on met2, away from xo
    for row, name in ((pmos, "XI"), (nmos, "NG")):
        drains = row.strips[2:-2:2]
        for x in drains:
            via_stack(cell, x, row.gate_y, "li", "met2")
        rect(cell, "met2", drains[0] - 0.13, row.gate_y - 0.16, drains[-1] + 0.13, row.gate_y + 0.16)
        port(cell, name, "met2", drains[0], row.gate_y)

    # ports
    port(cell, "XO", "met1", right - 0.5, (xo_bottom + xo_top) / 2)
    port(cell, "VDD", "met1", right - 0.5, rail + 0.04)
    port(cell, "VSS", "met1", right - 0.5, 0.25)
    return cell


def sopxo_bias(layout):
    cell = layout.create_cell("sopxo_bias")
    gap = 2.2
    feedback_x = 0.0
    reference_x = feedback_x + 6 * RES_PITCH + RES_WIDTH + gap
    gate_x = reference_x + 3 * RES_PITCH + RES_WIDTH + gap
    right = gate_x + 11 * RES_PITCH + RES_WIDTH

    # resistors, one array each, feedback ends well away from ng
    # segments stay near 100 um, because every join adds a pair of heads
    # (about 1 kohm) that LVS merges away and the extracted netlist keeps
    (xi, xo), feedback_spare = res_high_po(cell, feedback_x, 0.0, 500.6, 5)
    # the common-mode tap sits under the reference in the same columns, its top end joined to the reference on met2
    (reference_end, tap_top), tap_spare = res_high_po(cell, reference_x, 0.0, 13.6, 1)
    (ref, ncm), reference_spare = res_high_po(cell, reference_x, 21.0, 146.4, 2)
    for head in (tap_top, ncm):
        via_stack(cell, head.center().x, head.center().y, "met1", "met2")
    wire(cell, "met2", 0.26, [(tap_top.center().x, tap_top.center().y), (tap_top.center().x, 19.5),
                              (ncm.center().x, 19.5), (ncm.center().x, ncm.center().y)])
    (gate_start, ng), gate_spare = res_high_po(cell, gate_x, 0.0, 1003.0, 10)
    top = 2 * RES_HEAD + 1003.0 / 10

    # dummy strips to vss runs beside each array, joined by a rail over the top
    runs = [-1.35, reference_x - gap + 0.85, gate_x - gap + 0.85, right + 0.85]
    rail = (top + 0.5, top + 1.0)
    tap_y = (-4.95, -4.5)
    rect(cell, "met1", runs[0], rail[0], runs[-1] + 0.5, rail[1])
    for run in runs:
        bottom = tap_y[0] if run in (runs[0], runs[-1]) else 0.03
        rect(cell, "met1", run, bottom, run + 0.5, rail[1])
    for spare in (feedback_spare, tap_spare, reference_spare, gate_spare):
        for head in spare:
            run = min(runs, key=lambda x: abs(x + 0.25 - head.center().x))
            rect(cell, "met1", min(head.left, run), head.bottom, max(head.right, run + 0.5), head.top)

    # nbias from the reference to rg and down to the diode
    rect(cell, "met1", reference_end.left, -1.3, reference_end.right, reference_end.bottom)
    rect(cell, "met1", gate_start.left, -1.3, gate_start.right, gate_start.bottom)
    rect(cell, "met1", reference_end.left, -1.3, gate_start.right, -0.8)

    # mirror diode, two fingers sharing the drain, dummies at both ends
    drain_x = (reference_end.right + gate_start.left) / 2
    strip_x = STRIP / 2 + 2 * (0.5 + STRIP)
    diode = mos(cell, "nfet_01v8_lvt", drain_x - strip_x, -3.5, 1.0, 0.5, 2, gate="top")
    via_stack(cell, diode.strips[2], diode.gate_y, "li", "met1")
    rect(cell, "met1", drain_x - 0.115, diode.bottom, drain_x + 0.115, -0.8)

    # sources, dummies and the substrate tie on vss
    tap(cell, "p", diode.strips[0] - 0.5, tap_y[0], diode.strips[-1] + 0.5, tap_y[1])
    rect(cell, "met1", runs[0], tap_y[0], runs[-1] + 0.5, tap_y[1])
    for index in (0, 1, 3, 4):
        x = diode.strips[index]
        rect(cell, "met1", x - 0.115, tap_y[1] - 0.1, x + 0.115, diode.top)

    # power-down switches
    # nmos under the vss bar face pmos in a vddio well below, with pd between the rows and every drain on met2
    nmos_top = tap_y[0] - 0.4
    pmos_top = nmos_top - 2.18
    pd_y = nmos_top - 1.3
    ref_x = runs[1] + 0.25
    inverter_x = 3.0
    switch = mos(cell, "pfet_01v8", ref_x - 0.145 - (0.15 + STRIP), pmos_top - 2.0, 2.0, 0.15, 2, gate="top", dummies=False)
    pdb_p = mos(cell, "pfet_01v8", inverter_x - 0.145, pmos_top - 0.84, 0.84, 0.15, 1, gate="top", dummies=False)
    pdb_n = mos(cell, "nfet_01v8", inverter_x - 0.145, nmos_top - 0.42, 0.42, 0.15, 1, gate="bottom", dummies=False)
    nbias_off = mos(cell, "nfet_01v8", drain_x - 0.145, nmos_top - 0.42, 0.42, 0.15, 1, gate="bottom", dummies=False)
    ng_off = mos(cell, "nfet_01v8", ng.center().x - 0.145, nmos_top - 0.42, 0.42, 0.15, 1, gate="bottom", dummies=False)

    # gates on pd
    for row in (pdb_n, nbias_off, ng_off):
        gate_via(cell, row, row.strips[1])
        column(cell, row.strips[1], pd_y, row.gate_y)
    for row, x in ((pdb_p, pdb_p.strips[1]), (switch, ref_x)):
        gate_via(cell, row, x)
        column(cell, x, row.gate_y, pd_y)
    wire(cell, "met1", 0.26, [(pdb_p.strips[1], pd_y), (runs[-1] + 0.5, pd_y)])

    # nmos sources up to the vss bar, drains up to nbias and ng and down to pdb on met2
    for row in (pdb_n, nbias_off, ng_off):
        column(cell, row.strips[1], nmos_top - 0.21, tap_y[1] - 0.1)
    strap_y = nmos_top - 0.21
    for x, y in ((drain_x, -1.05), (ng.center().x, ng.center().y)):
        via_stack(cell, x, strap_y, "met1", "met2")
        via_stack(cell, x, y, "met1", "met2")
        wire(cell, "met2", 0.26, [(x, strap_y), (x, y)])
    pdb_y = pdb_p.bottom + 0.42
    via_stack(cell, inverter_x, strap_y, "met1", "met2")
    via_stack(cell, inverter_x, pdb_y, "met1", "met2")
    wire(cell, "met2", 0.26, [(inverter_x, strap_y), (inverter_x, pdb_y)])

    # the switch's drain up to the reference on met2, beside its array
    switch_y = switch.bottom + 1.0
    via_stack(cell, ref_x, switch_y, "met1", "met2")
    via_stack(cell, ref.center().x, ref.center().y, "met1", "met2")
    wire(cell, "met2", 0.26, [(ref_x, switch_y), (ref_x, ref.center().y), (ref.center().x, ref.center().y)])

    # vddio rail with the well tie, pmos sources down to it
    vddio_y = (switch.bottom - 0.7, switch.bottom - 0.2)
    well = (inverter_x - 0.8, ref_x + 1.2)
    tap(cell, "n", well[0], vddio_y[0], well[1], vddio_y[0] + 0.29)
    rect(cell, "met1", well[0], vddio_y[0], well[1], vddio_y[1])
    rect(cell, "nwell", well[0] - 0.18, vddio_y[0] - 0.18, well[1] + 0.18, pmos_top + 0.18)
    for x in (pdb_p.strips[1], switch.strips[0], switch.strips[2]):
        column(cell, x, vddio_y[1] - 0.1, pmos_top - 0.2)

    # ports
    for name, head in (("XI", xi), ("XO", xo), ("NCM", ncm), ("NG", ng)):
        port(cell, name, "met1", head.center().x, head.center().y)
    port(cell, "NBIAS", "met1", drain_x, -1.05)
    port(cell, "PD", "met1", runs[-1] + 0.25, pd_y)
    port(cell, "PDB", "met2", inverter_x, (strap_y + pdb_y) / 2)
    port(cell, "VDDIO", "met1", (well[0] + well[1]) / 2, sum(vddio_y) / 2)
    port(cell, "VSS", "met1", runs[0] + 0.25, (tap_y[0] + tap_y[1]) / 2)
    return cell


def sopxo_buffer(layout):
    cell = layout.create_cell("sopxo_buffer")
    half = layout.create_cell("sopxo_buffer_half")
    rows = {"switch": -4.8, "pull": -1.32, "aligner_p": 1.0, "load": 1.2, "bus_b": 2.6, "bus_a": 3.1, "driver_p": 3.2,
            "pb": 5.0, "pair": 8.0, "bias": 10.4, "driver_n": 11.5, "aligner_n": 15.2, "vss": 16.5, "res": 18.5}
    edge = 15.8
    chain_x = -12.6
    aligner_x = -15.0
    drop_x = -10.8
    # the coupling tracks sit under the power-down pulls, so that a and b reach them without crossing in or inb
    in_track, aligner_track = -2.4, -3.2
    crossover = 0.5

    # load row: b a a p b b a p b a a p b b a
    # each 10 um finger of the schematic is a pair of 5 um fingers sharing one drain, which LVS merges
    # the mirror swaps a and b unit for unit, and both sides have their centroid on the axis
    units = "baapbbapbaapbba"
    load = mos(cell, "pfet_01v8_lvt", -span(0.35, 30) / 2, rows["load"], 5.0, 0.35, 30, gate="top")
    for i, strip in enumerate(load.strips):
        if i % 2 or i in (0, len(load.strips) - 1):
            rect(cell, "met1", strip - 0.115, 0.25, strip + 0.115, load.top)
    drains = {side: [load.strips[2 * unit + 2] for unit, name in enumerate(units) if name == side] for side in "abp"}
    for strip in drains["p"]:
        rect(cell, "met1", strip - 0.115, load.top - 0.2, strip + 0.115, load.gate_y)
        via_stack(cell, strip, load.gate_y, "li", "met1")

    # load buses, a's from its drop beyond the row's left end and b's mirrored
    for side, y, end in (("a", rows["bus_a"], drop_x), ("b", rows["bus_b"], -drop_x)):
        for strip in drains[side]:
            via_stack(cell, strip, y, "met1", "met2")
        wire(cell, "met2", 0.26, [(min(drains[side] + [end]), y), (max(drains[side] + [end]), y)])

    # input pair, a b b a, gates on ba below and bb above
    # 1 um fingers in pairs put tail strips at both row ends, so the dummies load neither a nor b
    pair, runs = split_gates(cell, -span(0.5, 8) / 2, rows["pair"], 1.0, 0.5, ["bottom"] * 2 + ["top"] * 4 + ["bottom"] * 2)
    pair_top = rows["pair"] + 1.0
    lower = [row for side, row in runs if side == "bottom"]
    upper = [row for side, row in runs if side == "top"]
    rect(cell, "li", lower[0].gates[0], lower[0].gate_y - 0.085, lower[-1].gates[-1], lower[0].gate_y + 0.085)

    # tail and load-bias units: vss t vss t vss pb vss t vss t vss
    bias = mos(cell, "nfet_01v8_lvt", -span(0.5, 10) / 2, rows["bias"], 1.0, 0.5, 10, gate="top")
    bias_middle = (bias.bottom + bias.top) / 2
    for index in (0, 1, 3, 5, 7, 9, 11, 12):
        strip = bias.strips[index]
        rect(cell, "met1", strip - 0.115, bias.top - 0.2, strip + 0.115, rows["vss"])

    # tail bar between the rows
    tail = (pair_top + 0.8, pair_top + 1.1)
    rect(cell, "met1", pair[0] - 0.115, tail[0], pair[-1] + 0.115, tail[1])
    for strip in pair[0:1] + pair[1::2] + pair[-1:]:
        rect(cell, "met1", strip - 0.115, pair_top - 0.2, strip + 0.115, tail[1])
    for index in (2, 4, 8, 10):
        strip = bias.strips[index]
        rect(cell, "met1", strip - 0.115, tail[0], strip + 0.115, bias.bottom + 0.2)

    # pair drains on two tracks over the row, each down on met3 to its load bus at mirrored places
    # a's track is the longer one, because a b b a puts a at both ends
    # the buses are as far apart as the tracks, so both descents have the same length
    a_track, b_track = rows["pair"] + 0.75, rows["pair"] + 0.25
    descent = (pair[2] + pair[3]) / 2
    for strip in (pair[2], pair[8]):
        via_stack(cell, strip, a_track, "met1", "met2")
    for strip in (pair[4], pair[6]):
        via_stack(cell, strip, b_track, "met1", "met2")
    rect(cell, "met2", pair[2] - 0.13, a_track - 0.1, pair[8] + 0.13, a_track + 0.1)
    rect(cell, "met2", pair[2], a_track - 0.185, descent, a_track + 0.185)
    wire(cell, "met2", 0.2, [(pair[4], b_track), (-descent, b_track)])
    for x, track, bus in ((descent, a_track, rows["bus_a"]), (-descent, b_track, rows["bus_b"])):
        via_stack(cell, x, track, "met2", "met3")
        via_stack(cell, x, bus, "met2", "met3")
        wire(cell, "met3", 0.34, [(x, track), (x, bus)])

    # pb from the bias row's middle strip to the load's middle diode, over the pair
    via_stack(cell, 0.0, bias_middle, "met1", "met3")
    via_stack(cell, 0.0, rows["pb"], "met1", "met3")
    wire(cell, "met3", 0.34, [(0.0, rows["pb"]), (0.0, bias_middle)])

    # a chain, drawn once and mirrored for b
    # the aligner pmos stays one finger, because halves of 0.35 um have no model
    aligner_p = mos(half, "pfet_01v8_lvt", chain_x - 0.64 - STRIP / 2, rows["aligner_p"], 0.7, 0.35, 1, gate="top", dummies=False)
    driver_p = mos(half, "pfet_01v8_lvt", chain_x - span(0.35, 2) / 2, rows["driver_p"], 6.3, 0.35, 2, gate="top")
    driver_n = mos(half, "nfet_01v8_lvt", chain_x - span(0.5, 2) / 2, rows["driver_n"], 2.0, 0.5, 2, gate="bottom")
    aligner_n = mos(half, "nfet_01v8_lvt", chain_x - span(0.5, 2) / 2, rows["aligner_n"], 0.5, 0.5, 1, gate="top")

    # chain sources to the rails
    # the driver nmos's fourth strip stops short, because the aligner's outer strip above it carries the output
    for row, index in ((driver_p, 0), (driver_p, 1), (driver_p, 3), (driver_p, 4), (aligner_p, 0)):
        strip = row.strips[index]
        rect(half, "met1", strip - 0.115, 0.25, strip + 0.115, row.top)
    for index in (0, 1, 4):
        strip = driver_n.strips[index]
        rect(half, "met1", strip - 0.115, driver_n.bottom, strip + 0.115, rows["vss"])
    rect(half, "met1", driver_n.strips[3] - 0.115, driver_n.top - 0.5, driver_n.strips[4] + 0.115, driver_n.top - 0.2)

    # aligner nmos dummy on the output side, tied to the output so that LVS drops it
    rect(half, "met1", chain_x - 0.115, aligner_n.bottom, aligner_n.strips[3] + 0.115, aligner_n.top)

    # output, down to its coupling track
    rect(half, "met1", chain_x - 0.115, aligner_p.bottom, chain_x + 0.115, aligner_n.top)
    output_y = (aligner_p.bottom + aligner_p.top) / 2
    via_stack(half, chain_x, output_y, "met1", "met2")
    wire(half, "met2", 0.3, [(chain_x, output_y), (chain_x, in_track), (-crossover, in_track)])

    # aligner gates out to their own run and track
    for row in (aligner_p, aligner_n):
        rect(half, "li", aligner_x - 0.085, row.gate_y - 0.085, row.gates[0], row.gate_y + 0.085)
        via_stack(half, aligner_x, row.gate_y, "li", "met2")
    wire(half, "met2", 0.3, [(aligner_x, aligner_n.gate_y), (aligner_x, aligner_track), (-crossover, aligner_track)])

    # driver gates, down to the lower bus beside the load row and on to the power-down pull under the rail
    # a's drop runs on past its own bus, so that both drops carry the same metal
    gate_x = chain_x + 0.9
    junction = (driver_p.gate_y + driver_n.gate_y) / 2 + 0.3
    pull_drain = rows["pull"] + 0.21
    wire(half, "met2", 0.26, [(gate_x, junction), (drop_x, junction), (drop_x, pull_drain)])
    via_stack(half, drop_x, pull_drain, "met1", "met2")
    via_stack(half, gate_x, junction, "met1", "met2")
    for row in (driver_p, driver_n):
        rect(half, "li", chain_x, row.gate_y - 0.085, gate_x + 0.085, row.gate_y + 0.085)
        via_stack(half, gate_x, row.gate_y, "li", "met1")
    rect(half, "met1", gate_x - 0.115, driver_p.gate_y, gate_x + 0.115, driver_n.gate_y)

    cell.insert(db.CellInstArray(half.cell_index(), db.Trans()))
    cell.insert(db.CellInstArray(half.cell_index(), db.Trans(db.Trans.M90, 0, 0)))
    cell.flatten(True)

    # coupling tracks swap sides at the axis, one net on met1 and the other on met3
    via_stack(cell, -crossover, in_track, "met1", "met2")
    via_stack(cell, crossover, aligner_track, "met1", "met2")
    wire(cell, "met1", 0.23, [(-crossover, in_track), (0.0, in_track), (0.0, aligner_track), (crossover, aligner_track)])
    via_stack(cell, crossover, in_track, "met2", "met3")
    via_stack(cell, -crossover, aligner_track, "met2", "met3")
    wire(cell, "met3", 0.49, [(crossover, in_track), (0.0, in_track), (0.0, aligner_track), (-crossover, aligner_track)])

    # input resistors side by side, sharing the middle dummy strip
    # twelve segments each, so both ends sit at the bottom and b's array is a's mirror image
    segments = 12
    res_x = -(2 * segments + 2) * RES_PITCH / 2 - RES_WIDTH / 2
    (ba, ncm_a), spare_a = res_high_po(cell, res_x, rows["res"], 689.23, segments)
    (ncm_b, bb), spare_b = res_high_po(cell, res_x + (segments + 1) * RES_PITCH, rows["res"], 689.23, segments)
    # snapped to the grid, because a via centred between grid points rounds to 0.205 um
    head_y = nm(ba.center().y) / 1000

    # dummy strips to vss, over the top and down both sides
    res_top = rows["res"] + 689.23 / segments + 2 * 2.08
    frame = -res_x + 1.235
    rect(cell, "met1", -frame, res_top - 1.6, frame, res_top - 0.6)
    rect(cell, "met1", -frame, rows["vss"], -frame + 0.4, res_top - 0.6)
    rect(cell, "met1", frame - 0.4, rows["vss"], frame, res_top - 0.6)
    for head in spare_a + spare_b:
        if head.bottom < head_y:
            rect(cell, "met1", head.left, rows["vss"] + 0.25, head.right, head.top)

    # ncm across both inner ends
    for head in (ncm_a, ncm_b):
        via_stack(cell, head.center().x, head_y, "met1", "met2")
    wire(cell, "met2", 0.32, [(ncm_a.center().x, head_y), (ncm_b.center().x, head_y)])

    # nbias from the bias row's gate bar out over the vss rail
    via_stack(cell, 0.0, bias.gate_y, "li", "met2")
    wire(cell, "met2", 0.26, [(0.0, bias.gate_y), (0.0, rows["vss"] + 1.2)])

    # ba to the lower gates and bb to the upper ones, on met3 at mirrored places
    ba_x = lower[0].gates[0] - 0.1
    bb_x = upper[0].gates[-1] - 0.3
    jog = descent - 3.6
    via_stack(cell, ba_x, lower[0].gate_y, "li", "met3")
    via_stack(cell, bb_x, upper[0].gate_y, "li", "met3")
    for head in (ba, bb):
        via_stack(cell, head.center().x, head_y, "met1", "met3")
    wire(cell, "met3", 0.34, [(ba.center().x, head_y), (jog, head_y), (jog, lower[0].gate_y), (ba_x, lower[0].gate_y)])
    wire(cell, "met3", 0.34, [(bb.center().x, head_y), (-jog, head_y), (-jog, upper[0].gate_y), (bb_x, upper[0].gate_y)])

    # vdd rail over the well tie, which is nw on li and comes up to met1 beyond both ends of the rail
    rail = -chain_x + 1.6
    tie_end = rail + 0.55
    well_x = rail + 0.35
    rect(cell, "tap", -tie_end, 0.0, tie_end, 0.29)
    rect(cell, "nsdm", -tie_end - 0.125, -0.125, tie_end + 0.125, 0.415)
    cuts(cell, "licon", -tie_end + 0.12, 0.06, tie_end - 0.12, 0.23, 0.17, 0.17)
    rect(cell, "li", -tie_end, 0.0, tie_end, 0.29)
    rect(cell, "met1", -rail, 0.0, rail, 0.5)
    rect(cell, "nwell", -tie_end - 0.18, -0.18, tie_end + 0.18, load.top + 0.18)
    for start, end in ((-tie_end, -rail - 0.18), (rail + 0.18, tie_end)):
        cuts(cell, "mcon", start, 0.06, end, 0.23, 0.17, 0.19)
        rect(cell, "met1", start, 0.0, end, 0.29)

    # vss rail with the substrate tie, and vss down both sides to a second tie under the power-down devices
    # the runs keep 0.85 um from the aligner runs, which carry in and inb
    side = edge + 0.4
    low = (rows["switch"] - 2.2, rows["switch"] - 1.7)
    tap(cell, "p", -edge, rows["vss"] + 0.1, edge, rows["vss"] + 0.39)
    rect(cell, "met1", -side - 0.2, rows["vss"], side + 0.2, rows["vss"] + 0.5)
    tap(cell, "p", -side - 0.2, low[0], side + 0.2, low[0] + 0.29)
    rect(cell, "met1", -side - 0.2, low[0], side + 0.2, low[1])
    for sign in (-1, 1):
        rect(cell, "met1", sign * side - 0.2, low[0], sign * side + 0.2, rows["vss"] + 0.5)

    # power-down pulls under the rail, a's pmos in a tongue of the well and b's nmos at the mirrored place
    # every wire that crosses the coupling tracks has its image on the other side, so that in and inb see the same load
    pull_a = mos(cell, "pfet_01v8_lvt", drop_x - 0.64 - STRIP / 2, rows["pull"], 0.42, 0.35, 1, gate="bottom", dummies=False)
    pull_b = mos(cell, "nfet_01v8", -drop_x - STRIP / 2, rows["pull"], 0.42, 0.15, 1, gate="bottom", dummies=False)
    rect(cell, "nwell", pull_a.strips[0] - STRIP / 2 - 0.18, rows["pull"] - 0.2125, pull_a.strips[1] + STRIP / 2 + 0.18, -0.18)
    pdb_x, pd_x = drop_x + 0.64, -drop_x - 0.64
    gate_via(cell, pull_a, pdb_x)
    gate_via(cell, pull_b, pd_x)

    # well switches below the tracks: xwr from nw to vdd, and xwo from vddio in its own well
    pdb_y = low[1] + 0.5
    switch_x = pull_a.strips[0]
    vddio_x = 12.0
    well_switch = mos(cell, "nfet_01v8", switch_x - 0.44 - STRIP / 2, rows["switch"], 1.0, 0.15, 1, gate="bottom", dummies=False)
    well_off = mos(cell, "pfet_01v8", vddio_x + 0.915, rows["switch"] + 0.58, 0.42, 0.15, 1, gate="bottom", dummies=False)
    tap(cell, "n", vddio_x, well_off.bottom, vddio_x + 0.5, well_off.top)
    rect(cell, "nwell", vddio_x - 0.18, well_off.bottom - 0.2125, well_off.strips[1] + STRIP / 2 + 0.18, well_off.top + 0.2125)
    rect(cell, "met1", vddio_x, well_off.bottom + 0.07, well_off.strips[0] + 0.115, well_off.top - 0.07)
    switch_gates = [(row.gates[0] + row.gates[-1]) / 2 for row in (well_switch, well_off)]
    for row, x in zip((well_switch, well_off), switch_gates):
        gate_via(cell, row, x)
        column(cell, x, pdb_y, row.gate_y)
        via_stack(cell, x, pdb_y, "met1", "met2")

    # vdd down to both sources, vss up to b's pull, pdb and pd down from the gates
    column(cell, switch_x, well_switch.top - 0.2, 0.25)
    column(cell, pull_b.strips[1], low[1] - 0.1, pull_b.top - 0.2)
    column(cell, pdb_x, pdb_y, pull_a.gate_y)
    via_stack(cell, pdb_x, pdb_y, "met1", "met2")
    pd_y = aligner_track - 0.7
    column(cell, pd_x, pd_y, pull_b.gate_y)
    wire(cell, "met2", 0.26, [(switch_gates[0], pdb_y), (switch_gates[1], pdb_y)])

    # nw from the ends of the well tie down to the switches' drains
    for x, row, drain in ((-well_x, well_switch, well_switch.strips[0]), (well_x, well_off, well_off.strips[1])):
        y = (row.bottom + row.top) / 2
        column(cell, x, y, 0.29)
        wire(cell, "met1", 0.23, [(x, y), (drain, y)])

    # ports
    port(cell, "BA", "met1", ba.center().x, head_y)
    port(cell, "BB", "met1", bb.center().x, head_y)
    port(cell, "NCM", "met2", 0.0, head_y)
    port(cell, "NBIAS", "met2", 0.0, rows["vss"] + 1.0)
    port(cell, "IN", "met1", chain_x, junction)
    port(cell, "INB", "met1", -chain_x, junction)
    port(cell, "VDD", "met1", 0.0, 0.25)
    port(cell, "VSS", "met1", 0.0, rows["vss"] + 0.25)
    port(cell, "PD", "met1", pd_x, pd_y + 0.1)
    port(cell, "PDB", "met2", 0.0, pdb_y)
    port(cell, "VDDIO", "met1", vddio_x + 0.25, (well_off.bottom + well_off.top) / 2)
    return cell


def sopxo_shifter(layout):
    cell = layout.create_cell("sopxo_shifter")
    half = layout.create_cell("sopxo_shifter_half")

    def grid(index):
        return 1.1 + PITCH * index

    # rows and routing tracks
    nmos_top = 3.0
    pmos_bottom = 7.0
    rail = 8.6
    edge = 9.1
    track = {"O": 4.0, "OB": 4.6, "Q": 5.5, "QB": 6.1}
    crossover = 0.5

    # one half, drawn with the O side's nets and mirrored for the OB side
    latch_p2 = mos(half, "pfet_01v8", grid(0) - 0.145, pmos_bottom, 0.84, 0.15, 1, gate="bottom", dummies=False)
    latch_p1 = mos(half, "pfet_01v8", grid(3) - 0.145, pmos_bottom, 0.84, 0.15, 1, gate="bottom", dummies=False)
    cross = mos(half, "pfet_01v8", grid(6) - 0.145, pmos_bottom, 0.84, 0.15, 1, gate="bottom", dummies=False)
    limiter = mos(half, "pfet_01v8", grid(11) - 0.145, pmos_bottom, 0.42, 1.0, 1, gate="bottom", dummies=False)
    latch_n2 = mos(half, "nfet_01v8", grid(0) - 0.145, nmos_top - 0.42, 0.42, 0.15, 1, gate="top", dummies=False)
    latch_n1 = mos(half, "nfet_01v8", grid(3) - 0.145, nmos_top - 0.42, 0.42, 0.15, 1, gate="top", dummies=False)
    pull_down = mos(half, "nfet_01v8_lvt", grid(11) - 0.935, nmos_top - 2.0, 2.0, 0.5, 2, gate="top", dummies=False)
    # reset nmos on o, whose image on ob has its gate on vss
    reset = mos(half, "nfet_01v8", grid(6) - 0.145, nmos_top - 0.42, 0.42, 0.15, 1, gate="bottom", dummies=False)

    # gates
    for row, x in ((latch_p2, grid(2)), (latch_n2, grid(2)), (latch_p1, grid(3)), (latch_n1, grid(3)),
                   (cross, grid(6)), (limiter, grid(11)), (pull_down, grid(11)), (reset, grid(5))):
        gate_via(half, row, x)
    column(half, grid(2), latch_n2.gate_y, latch_p2.gate_y)
    column(half, grid(3), latch_n1.gate_y, latch_p1.gate_y)
    column(half, grid(6), track["OB"], cross.gate_y)
    column(half, grid(11), pull_down.gate_y, limiter.gate_y)

    # drains up and down to the tracks
    pmos_middle = pmos_bottom + 0.42
    column(half, grid(0), nmos_top - 0.21, pmos_middle)
    column(half, grid(4), nmos_top - 0.21, track["QB"])
    for x in pull_down.strips[0::2]:
        column(half, x, nmos_top - 1.0, track["O"])
    column(half, limiter.strips[1], track["O"], pmos_bottom + 0.21)
    column(half, reset.strips[0], nmos_top - 0.21, track["O"])

    # series nodes between neighbouring pmos
    rect(half, "met1", latch_p2.strips[1] - 0.115, pmos_bottom + 0.2, latch_p1.strips[0] + 0.115, pmos_bottom + 0.64)
    rect(half, "met1", cross.strips[1] - 0.115, pmos_bottom + 0.1, limiter.strips[0] + 0.115, pmos_bottom + 0.39)

    # sources to the rails
    for x in (latch_n2.strips[1], latch_n1.strips[0], pull_down.strips[1], reset.strips[1]):
        column(half, x, 0.25, nmos_top - 0.21)
    for x in (latch_p1.strips[1], cross.strips[0]):
        column(half, x, pmos_middle, rail)

    # tracks on met2 with their contacts
    ends = {"O": limiter.strips[1], "OB": grid(6), "Q": grid(2), "QB": grid(4)}
    for name, y in track.items():
        rect(half, "met2", crossover - 0.13, y - 0.16, ends[name] + 0.13, y + 0.16)
    contacts = [("O", grid(3)), ("O", reset.strips[0]), ("O", limiter.strips[1]), ("OB", grid(6)), ("Q", grid(2)), ("QB", grid(0)), ("QB", grid(4))]
    contacts += [("O", x) for x in pull_down.strips[0::2]]
    for name, x in contacts:
        via_stack(half, x, track[name], "met1", "met2")

    cell.insert(db.CellInstArray(half.cell_index(), db.Trans()))
    cell.insert(db.CellInstArray(half.cell_index(), db.Trans(db.Trans.M90, 0, 0)))
    cell.flatten(True)

    # crossovers at the axis
    # each pair swaps tracks on its way across, one net on met1 and the other on met3,
    # so the two paths are mirror images of each other apart from the layer
    for low, high in (("O", "OB"), ("Q", "QB")):
        bottom, top = track[low], track[high]
        via_stack(cell, crossover, bottom, "met1", "met2")
        via_stack(cell, -crossover, top, "met1", "met2")
        rect(cell, "met1", -0.115, bottom - 0.115, crossover, bottom + 0.115)
        rect(cell, "met1", -0.115, bottom - 0.115, 0.115, top + 0.115)
        rect(cell, "met1", -crossover, top - 0.115, 0.115, top + 0.115)
        via_stack(cell, crossover, top, "met2", "met3")
        via_stack(cell, -crossover, bottom, "met2", "met3")
        rect(cell, "met3", -0.245, top - 0.245, crossover, top + 0.245)
        rect(cell, "met3", -0.245, bottom - 0.245, 0.245, top + 0.245)
        rect(cell, "met3", -crossover, bottom - 0.245, 0.245, bottom + 0.245)

    # reset gates, pd out to the o side's edge on met2 and the ob side's image down to vss
    via_stack(cell, grid(5), reset.gate_y, "met1", "met2")
    wire(cell, "met2", 0.26, [(grid(5), reset.gate_y), (edge - 0.13, reset.gate_y)])
    column(cell, -grid(5), 0.25, reset.gate_y)

    # clk driver beyond the o side, gate on qb
    # qb's run out to the driver is drawn here and not in the half, so that q carries no copy of it
    driver_p = mos(cell, "pfet_01v8", grid(16) - 0.145, pmos_bottom, 1.0, 0.15, 1, gate="bottom", dummies=False)
    driver_n = mos(cell, "nfet_01v8", grid(16) - 0.145, nmos_top - 0.5, 0.5, 0.15, 1, gate="top", dummies=False)
    gate_via(cell, driver_p, grid(16))
    gate_via(cell, driver_n, grid(16))
    column(cell, grid(16), driver_n.gate_y, driver_p.gate_y)
    rect(cell, "met2", grid(4), track["QB"] - 0.16, grid(16) + 0.13, track["QB"] + 0.16)
    via_stack(cell, grid(16), track["QB"], "met1", "met2")
    column(cell, grid(17), nmos_top - 0.25, pmos_bottom + 0.5)
    column(cell, grid(16), 0.25, nmos_top - 0.25)
    column(cell, grid(16), pmos_bottom + 0.5, rail)

    # implants joined along each row, since the gaps between devices are under their spacing
    rect(cell, "nsdm", -edge, nmos_top - 0.625, edge, nmos_top + 0.125)
    rect(cell, "psdm", -edge, pmos_bottom - 0.125, edge, pmos_bottom + 1.125)

    # substrate tie, well tie and rails
    tap(cell, "p", -edge, 0.0, edge, 0.29)
    rect(cell, "met1", -edge, 0.0, edge, 0.5)
    tap(cell, "n", -edge, rail, edge, rail + 0.29)
    rect(cell, "met1", -edge, rail - 0.21, edge, rail + 0.29)
    rect(cell, "nwell", -edge - 0.18, pmos_bottom - 0.4, edge + 0.18, rail + 0.47)

    # ports
    middle = (track["OB"] + track["Q"]) / 2
    port(cell, "IN", "met1", -grid(11), middle)
    port(cell, "INB", "met1", grid(11), middle)
    port(cell, "CLK", "met1", grid(17), middle)
    port(cell, "PD", "met2", edge - 0.3, reset.gate_y)
    port(cell, "VDDIO", "met1", 0.0, rail + 0.04)
    port(cell, "VSS", "met1", 0.0, 0.25)
    return cell


def sopxo_guard(layout):
    cell = layout.create_cell("sopxo_guard")

    def grid(index):
        return 1.1 + PITCH * index

    # rows and routing tracks, the i/o sense's pull-up stack and the hold-off resistor above the vddio rail,
    # the hold-off capacitor and the sense's nmos under the vss rail
    vss_y = 6.1
    nmos_top = 8.9
    pmos_bottom = 12.9
    vddio_y = 14.2
    stack_x, stack_y = 3.155, 14.8
    res_x, res_y = 0.3, 23.0
    track = {"ENB": 10.1, "DET": 10.7, "ONB": 10.7, "ON": 11.3, "H": 11.3, "HS": 11.9}
    middle = 10.9
    segments = 24
    left = res_x - 0.45
    right = res_x + (segments + 1) * RES_PITCH + RES_WIDTH + 0.45

    def pair(index, n_width=0.42, p_width=0.84, length=0.15):
        n_row = mos(cell, "nfet_01v8", grid(index) - 0.145, nmos_top - n_width, n_width, length, 1, gate="top", dummies=False)
        p_row = mos(cell, "pfet_01v8", grid(index) - 0.145, pmos_bottom, p_width, length, 1, gate="bottom", dummies=False)
        return n_row, p_row

    def gate_column(rows, x):
        for row in rows:
            gate_via(cell, row, x)
        column(cell, x, rows[0].gate_y, rows[1].gate_y)

    def through(x):
        column(cell, x, nmos_top - 0.21, pmos_bottom + 0.21)

    # en inverter
    en_n, en_p = pair(0)
    gate_column((en_n, en_p), grid(2))
    through(grid(0))

    # core-present detector, xdn in the logic row on dm
    enable_n, enable_p = pair(3, p_width=0.42)
    gate_column((enable_n, enable_p), grid(3))
    detector_n = mos(cell, "nfet_01v8_lvt", grid(7) - 0.145, nmos_top - 2.0, 2.0, 0.5, 4, gate="top", dummies=False)
    vdd_x = detector_n.strips[1]
    gate_via(cell, detector_n, vdd_x)
    column(cell, vdd_x, detector_n.gate_y, middle + 0.2)
    column(cell, grid(4), nmos_top - 0.21, track["DET"])
    for x in detector_n.strips[0::2]:
        column(cell, x, nmos_top - 1.0, track["DET"])

    # on, a nor of det and enb
    nor_n2, nor_p2 = pair(25)
    nor_n1, nor_p1 = pair(28)
    gate_column((nor_n2, nor_p2), grid(27))
    gate_column((nor_n1, nor_p1), grid(28))
    rect(cell, "met1", grid(26) - 0.115, pmos_bottom + 0.1, grid(28) + 0.115, pmos_bottom + 0.39)
    through(grid(25))
    column(cell, grid(29), nmos_top - 0.21, track["ON"])

    # onb inverter
    onb_n, onb_p = pair(31)
    gate_column((onb_n, onb_p), grid(33))
    through(grid(31))

    # h pull-up and hs pull-down on onb, the nmos turned so that h and hs leave on separate strips
    hold_p = mos(cell, "pfet_01v8", grid(34) - 0.145, pmos_bottom, 0.84, 0.15, 1, gate="bottom", dummies=False)
    hold_n = mos(cell, "nfet_01v8", grid(34) - 0.145, nmos_top - 0.42, 0.42, 0.15, 1, gate="top", dummies=False)
    gate_column((hold_n, hold_p), grid(36))
    column(cell, grid(34), track["H"], pmos_bottom + 0.21)
    column(cell, grid(35), nmos_top - 0.21, track["HS"])

    # two inverters square h up, the first one long because h passes its threshold slowly
    square_n = mos(cell, "nfet_01v8", grid(37) - 0.145, nmos_top - 0.42, 0.42, 1.0, 1, gate="top", dummies=False)
    square_p = mos(cell, "pfet_01v8", grid(37) - 0.145, pmos_bottom, 0.42, 1.0, 1, gate="bottom", dummies=False)
    gate_column((square_n, square_p), grid(37))
    hb_x = square_n.strips[1]
    through(hb_x)
    out_n, out_p = pair(42)
    gate_column((out_n, out_p), grid(42))
    rect(cell, "met1", hb_x - 0.115, track["ENB"] - 0.115, grid(42) + 0.115, track["ENB"] + 0.115)
    through(grid(43))

    # sources to the rails
    for x in (en_n.strips[1], enable_n.strips[0], nor_n2.strips[1], nor_n1.strips[0], onb_n.strips[1],
              hold_n.strips[0], square_n.strips[0], out_n.strips[0]):
        column(cell, x, vss_y + 0.15, nmos_top - 0.21)
    for x in (en_p.strips[1], enable_p.strips[0], nor_p1.strips[1], onb_p.strips[1], hold_p.strips[1],
              square_p.strips[0], out_p.strips[0]):
        column(cell, x, pmos_bottom + 0.21, vddio_y + 0.15)

    # pull-up stack, xdp6 to xdp1 from det up to ds in rows that share their gate bars, and the sense pmos above them
    # each row is one 15 um gate, and the rows turn at alternate ends
    # det takes the row next to the rail, because its pull-up is weak and every femtofarad on it slows the ramp
    stack = []
    y = stack_y
    for index in range(6):
        gate = "top" if index % 2 == 0 else "bottom"
        stack.append(mos(cell, "pfet_01v8_lvt", stack_x, y, 0.42, 15.0, 1, gate=gate, dummies=False))
        y += 0.42 + (0.81 if index % 2 == 0 else 0.47)
    sense_p = mos(cell, "pfet_01v8", stack_x, y, 0.42, 15.0, 1, gate="top", dummies=False)
    for index in range(5):
        x = stack[index].strips[1 if index % 2 == 0 else 0]
        column(cell, x, stack[index].bottom + 0.21, stack[index + 1].bottom + 0.21)
    stack_left = stack[0].strips[0]
    rect(cell, "lvtn", stack_x - 0.18, stack_y - 0.18, stack[-1].strips[1] + STRIP / 2 + 0.18, stack[-1].top + 0.18)

    # the stack's gates on vss, a spine over the rows and met3 down to the vss rail
    spine_x = 10.9
    for row in stack[0::2]:
        gate_via(cell, row, spine_x)
    column(cell, spine_x, stack[0].gate_y, stack[4].gate_y)
    via_stack(cell, spine_x, stack[0].gate_y, "met1", "met3")
    via_stack(cell, spine_x, vss_y + 0.04, "met1", "met3")
    wire(cell, "met3", 0.3, [(spine_x, vss_y + 0.04), (spine_x, stack[0].gate_y)])

    # ds from xde up past the stack on met2, det from the bottom row down on met3 to its track
    ds_y = stack[5].bottom + 0.21
    via_stack(cell, grid(4), pmos_bottom + 0.21, "met1", "met2")
    via_stack(cell, stack_left, ds_y, "met1", "met2")
    wire(cell, "met2", 0.26, [(grid(4), pmos_bottom + 0.21), (grid(4), ds_y), (stack_left, ds_y)])
    det_y = stack[0].bottom + 0.21
    via_stack(cell, stack_left, det_y, "met1", "met3")
    via_stack(cell, stack_left, track["DET"], "met2", "met3")
    wire(cell, "met3", 0.3, [(stack_left, det_y), (stack_left, track["DET"])])

    # sense pmos as a diode on g, its source out to the vddio run
    sense_y = sense_p.bottom + 0.21
    gate_via(cell, sense_p, sense_p.strips[1])
    column(cell, sense_p.strips[1], sense_y, sense_p.gate_y)
    wire(cell, "met1", 0.23, [(left + 0.15, sense_y), (sense_p.strips[0], sense_y)])

    # hold-off resistor, its ends on met2 down to h and hs, the dummies on vddio
    (hs_end, h_end), spare = res_high_po(cell, res_x, res_y, 1003.0, segments)
    for head in (hs_end, h_end):
        via_stack(cell, head.center().x, head.center().y, "met1", "met2")
    h_x, hs_x = h_end.center().x, hs_end.center().x
    wire(cell, "met2", 0.26, [(hs_x, hs_end.center().y), (hs_x, track["HS"])])

    # tracks on met2 with their contacts
    spans = {"ENB": (grid(0), grid(27)), "DET": (grid(4), grid(28)), "ONB": (grid(31), grid(36)),
             "ON": (grid(25), grid(33)), "H": (grid(34), h_x), "HS": (hs_x, grid(35))}
    for name, (start, end) in spans.items():
        rect(cell, "met2", start - 0.13, track[name] - 0.16, end + 0.13, track[name] + 0.16)
    contacts = [("ENB", grid(0)), ("ENB", grid(3)), ("ENB", grid(27)), ("DET", grid(4)),
                ("DET", grid(28)), ("ON", grid(25)), ("ON", grid(29)), ("ON", grid(33)), ("ONB", grid(31)),
                ("ONB", grid(36)), ("H", grid(34)), ("H", grid(37)), ("HS", grid(35))]
    contacts += [("DET", x) for x in detector_n.strips[0::2]]
    for name, x in contacts:
        via_stack(cell, x, track[name], "met1", "met2")
    for run in (left, right - 0.3):
        rect(cell, "met1", run, vddio_y, run + 0.3, res_y + 2 * RES_HEAD + 1003.0 / segments)
    for head in spare:
        run = left if head.center().x < h_x else right - 0.3
        rect(cell, "met1", min(head.left, run), head.bottom, max(head.right, run + 0.3), head.top)

    # hold-off capacitor, a 10 by 10 um gate in two fingers, its diffusion on vss
    capacitor = mos(cell, "nfet_01v8", res_x, 0.0, 5.0, 10.0, 2, gate="top", dummies=False)
    for x in capacitor.strips:
        column(cell, x, 0.2, vss_y + 0.15)
    gate_via(cell, capacitor, h_x)
    via_stack(cell, h_x, capacitor.gate_y, "met1", "met2")
    wire(cell, "met2", 0.26, [(h_x, capacitor.gate_y), (h_x, h_end.center().y)])

    # sense nmos and its mirror under the capacitor, sharing the gate bar on g, with a second substrate tie below
    # xsn's drain joins the bar at its right end, where g comes down from the sense pmos on met3
    sense_n = mos(cell, "nfet_01v8_lvt", stack_x, -1.0, 0.42, 15.0, 1, gate="bottom", dummies=False)
    mirror = mos(cell, "nfet_01v8_lvt", stack_x, sense_n.bottom - 0.81 - 12.0, 12.0, 15.0, 1, gate="top", dummies=False)
    g_x = sense_n.strips[1]
    gate_via(cell, sense_n, g_x)
    column(cell, g_x, sense_n.gate_y, sense_n.bottom + 0.21)
    via_stack(cell, g_x, sense_n.gate_y, "met1", "met3")
    via_stack(cell, g_x, sense_p.gate_y, "met1", "met3")
    wire(cell, "met3", 0.3, [(g_x, sense_n.gate_y), (g_x, sense_p.gate_y)])
    low = (mirror.bottom - 0.71, mirror.bottom - 0.38)
    tap(cell, "p", left, low[0], right, low[0] + 0.29)
    rect(cell, "met1", left, low[0], right, low[1])
    for x in (capacitor.strips[0], capacitor.strips[-1]):
        column(cell, x, low[0] + 0.15, 0.2)
    column(cell, mirror.strips[1], low[0] + 0.15, mirror.top - 0.2)
    wire(cell, "met1", 0.23, [(capacitor.strips[0], sense_n.bottom + 0.21), (sense_n.strips[0], sense_n.bottom + 0.21)])

    # dm from xdn's sources down to the mirror's drain on met2
    dm_y = nmos_top - 1.6
    dm_drop = (mirror.top + mirror.bottom) / 2 + 4.0
    for x in detector_n.strips[1::2]:
        via_stack(cell, x, dm_y, "met1", "met2")
    wire(cell, "met2", 0.26, [(detector_n.strips[3], dm_y), (detector_n.strips[1], dm_y), (detector_n.strips[1], dm_drop),
                              (mirror.strips[0], dm_drop)])
    via_stack(cell, mirror.strips[0], dm_drop, "met1", "met2")

    # implants joined along each row, since the gaps between devices are under their spacing
    rect(cell, "nsdm", left, nmos_top - 0.545, right, nmos_top + 0.125)
    rect(cell, "psdm", left, pmos_bottom - 0.125, right, pmos_bottom + 0.965)

    # vss with the substrate tie, and vddio with the well tie, the well reaching over the stack
    tap(cell, "p", left, vss_y, right, vss_y + 0.29)
    rect(cell, "met1", left, vss_y - 0.21, right, vss_y + 0.29)
    tap(cell, "n", left, vddio_y, right, vddio_y + 0.29)
    rect(cell, "met1", left, vddio_y - 0.21, right, vddio_y + 0.29)
    rect(cell, "nwell", left - 0.18, pmos_bottom - 0.4, right + 0.18, sense_p.top + 0.2125)
    rect(cell, "psdm", stack_x - 0.125, stack_y - 0.125, sense_p.strips[1] + STRIP / 2 + 0.125, sense_p.top + 0.125)
    rect(cell, "nsdm", stack_x - 0.125, mirror.bottom - 0.125, sense_n.strips[1] + STRIP / 2 + 0.125, capacitor.bottom)

    # ports
    port(cell, "EN", "met1", grid(2), middle)
    port(cell, "VDD", "met1", vdd_x, middle)
    port(cell, "ON", "met1", grid(25), middle)
    port(cell, "ON_HOLD", "met1", grid(43), middle)
    port(cell, "VDDIO", "met1", (left + right) / 2, vddio_y + 0.04)
    port(cell, "VSS", "met1", (left + right) / 2, vss_y + 0.04)
    return cell


# load-trim bank: 8 x 8 places a pin, 63 units and a dummy
# capm 3.385 um square as the netlist's units, under met4 and over its met3 plate
# the plate reaches 0.14 um beyond the capm at the sides and top and 0.45 um below, where its via2 stands 0.17 um clear of the capm
# (Magic grows a via2 by 0.04 um before its 0.1 um to the capm)
# the gaps of 1.515 um across and 1.815 um up keep every other plate at least 1.34 um from a capm, Magic's rule
UNIT = 3.385
BANK_PITCH = (4.9, 5.2)
BANK_TRACK = 0.6
# bits of the whole columns, "m" for the two middle columns that share bits 0 to 3
BANK_COLUMNS = [4, 5, 5, "m", "m", 5, 5, 4]
# the left middle column from the bottom; the right one is its image through the centre, with the dummy for bit 0
BANK_MIDDLE = [0, 1, 2, 3, 3, 2, 3, 3]
# switch and holder slots from the axis outwards, the small bits under the middle columns
# bit 5's at the axis lengthens its bus, which offsets part of the extra ground that bit 4 has at the array's edges
BANK_SLOTS = [5, 2, 0, 1, 3, 4]


def bank_places():
    """Bit of each place (column, row), None for the dummy.

    Whole columns of bit 4 and bit 5 are mirrored about the array's middle, and the two middle columns are images
    of each other through the centre, so every bit has its centroid there (bit 0 and the dummy share one image pair).
    Bit 5's columns face bit 4 across two column gaps and bits 0 to 3 across two, so the coupling between plates that
    the step from code 15 to 16 switches in balances what it switches out; bit 4 faces only bit 5 and the array's edges.
    A column of one bit keeps that bit's track under its own plates, where it couples to nothing else."""
    places = {}
    for col, bit in enumerate(BANK_COLUMNS):
        for row in range(8):
            places[(col, row)] = bit
    left, right = [col for col, bit in enumerate(BANK_COLUMNS) if bit == "m"]
    for row, bit in enumerate(BANK_MIDDLE):
        places[(left, row)] = bit
        places[(right, 7 - row)] = None if bit == 0 else bit
    return places


def sopxo_bank(layout):
    cell = layout.create_cell("sopxo_bank")
    half = layout.create_cell("sopxo_bank_half")
    pitch_x, pitch_y = BANK_PITCH
    array_x, array_y = 2.0, 15.6
    # rows: trim tracks at the bottom, then the holders over vdd and the switches under vss, close to the buses
    t_track = [0.4 + 0.8 * bit for bit in range(6)]
    rows = {"vdd": 5.2, "holder": 6.2, "switch": 8.16, "vss": 10.3}
    bus = [11.2 + 0.6 * bit for bit in range(6)]
    edge = array_x + 7 * pitch_x + UNIT + 0.3

    def track(col, bit):
        return array_x + col * pitch_x + 0.195 + BANK_TRACK * bit

    # one pin's array, drawn for xo and mirrored for xi
    # each plate drops by via2 to its bit's met2 track under its column; the tracks meet the bit's met1 bus below
    lines = {}
    for (col, row), bit in bank_places().items():
        x, y = array_x + col * pitch_x, array_y + row * pitch_y
        rect(half, "capm", x, y, x + UNIT, y + UNIT)
        rect(half, "met3", x - 0.14, y - 0.45, x + UNIT + 0.14, y + UNIT + 0.14)
        cuts(half, "via3", x + 0.14, y + 0.14, x + UNIT - 0.14, y + UNIT - 0.14, 0.2, 0.2)
        if bit is None:
            # the dummy's plate on the pin, so that LVS drops it and it adds nothing
            rect(half, "via3", x + UNIT / 2 - 0.1, y - 0.34, x + UNIT / 2 + 0.1, y - 0.14)
            continue
        rect(half, "via2", track(col, bit) - 0.1, y - 0.37, track(col, bit) + 0.1, y - 0.17)
        lines[(col, bit)] = max(lines.get((col, bit), 0.0), y - 0.07)

    # top plates joined on met4, a band over each column and a bar over the top
    top = array_y + 7 * pitch_y + UNIT
    for col in range(8):
        x = array_x + col * pitch_x
        rect(half, "met4", x, array_y, x + UNIT, top + 1.5)
    rect(half, "met4", array_x, top + 0.5, array_x + 7 * pitch_x + UNIT, top + 1.5)

    # a holder under a switch a bit, in slots of 5.6 um
    # the drains share a riser up to the bit's bus, and the gates face each other and drop on met2 to the trim track
    # a riser stops at its own bus, so it keeps clear of the lower bits' tracks, which reach further down
    # (two 0.3 um lines at least 0.14 um apart)
    gates, risers = {}, {}
    for slot, bit in enumerate(BANK_SLOTS):
        holder_x = 0.6 + 5.6 * slot
        riser = holder_x + STRIP / 2 + 4.0 + STRIP
        if any(b < bit and abs(track(col, b) - riser) < 0.44 - 1e-6 for col, b in lines):
            raise ValueError(f"bit {bit}'s riser would touch a lower bit's track")
        fingers = max(1, 2 ** bit // 4)
        last = fingers - 1 if fingers % 2 == 0 else fingers
        switch_x = riser - STRIP / 2 - last * (0.15 + STRIP)
        holder = mos(half, "pfet_01v8_lvt", holder_x, rows["holder"], 0.42, 4.0, 1, gate="top", dummies=False)
        switch = mos(half, "nfet_01v8", switch_x, rows["switch"], 0.42 * 2 ** bit / fingers, 0.15, fingers, gate="bottom", dummies=False)

        # sources to the rails
        rect(half, "met1", holder.strips[0] - 0.115, rows["vdd"], holder.strips[0] + 0.115, holder.top)
        for x in switch.strips[0::2]:
            rect(half, "met1", x - 0.115, switch.bottom, x + 0.115, rows["vss"] + 0.25)

        # drains to the riser, and the riser to the bus
        middle = (switch.bottom + switch.top) / 2
        drains = switch.strips[1::2]
        for x in drains:
            via_stack(half, x, middle, "met1", "met2")
        rect(half, "met2", drains[0] - 0.13, middle - 0.16, drains[-1] + 0.13, middle + 0.16)
        via_stack(half, riser, (holder.bottom + holder.top) / 2, "met1", "met2")
        rect(half, "met2", riser - 0.15, (holder.bottom + holder.top) / 2, riser + 0.15, bus[bit])
        via_stack(half, riser, bus[bit], "met1", "met2")
        risers[bit] = riser

        # gates
        gate_x = switch_x - 0.5
        gates[bit] = gate_x
        gate_via(half, switch, gate_x)
        gate_via(half, holder, gate_x)
        rect(half, "met1", gate_x - 0.13, holder.gate_y, gate_x + 0.13, switch.gate_y)
        join = (holder.gate_y + switch.gate_y) / 2
        via_stack(half, gate_x, join, "met1", "met2")
        rect(half, "met2", gate_x - 0.14, t_track[bit], gate_x + 0.14, join)
        via_stack(half, gate_x, t_track[bit], "met2", "met3")

    # plate tracks and buses
    for (col, bit), line_top in lines.items():
        x = track(col, bit)
        rect(half, "met2", x - 0.15, bus[bit] - 0.16, x + 0.15, line_top)
        via_stack(half, x, bus[bit], "met1", "met2")
    for bit, riser in risers.items():
        ends = [track(col, b) for col, b in lines if b == bit] + [riser]
        rect(half, "met1", min(ends) - 0.13, bus[bit] - 0.15, max(ends) + 0.13, bus[bit] + 0.15)

    cell.insert(db.CellInstArray(half.cell_index(), db.Trans()))
    cell.insert(db.CellInstArray(half.cell_index(), db.Trans(db.Trans.M90, 0, 0)))
    cell.flatten(True)

    # trim bits across the axis on met3
    for bit, x in gates.items():
        wire(cell, "met3", 0.3, [(-x, t_track[bit]), (x, t_track[bit])])
        port(cell, f"T{bit}", "met3", 0.0, t_track[bit])

    # rails: vdd with the holders' well tie, the well over the holders' own, and vss with the one substrate tie
    tap(cell, "n", -edge, rows["vdd"], edge, rows["vdd"] + 0.29)
    rect(cell, "met1", -edge, rows["vdd"] - 0.21, edge, rows["vdd"] + 0.29)
    rect(cell, "nwell", -edge - 0.18, rows["vdd"] - 0.18, edge + 0.18, holder.top + 0.22)
    tap(cell, "p", -edge, rows["vss"], edge, rows["vss"] + 0.29)
    rect(cell, "met1", -edge, rows["vss"] - 0.21, edge, rows["vss"] + 0.29)

    # ports
    port(cell, "XI", "met4", -array_x - UNIT / 2, top + 1.0)
    port(cell, "XO", "met4", array_x + UNIT / 2, top + 1.0)
    port(cell, "VDD", "met1", 0.0, rows["vdd"] + 0.04)
    port(cell, "VSS", "met1", 0.0, rows["vss"] + 0.04)
    return cell


BLOCKS = [sopxo_amp, sopxo_bias, sopxo_buffer, sopxo_shifter, sopxo_guard, sopxo_bank]


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for block in BLOCKS:
        layout = db.Layout()
        layout.dbu = 0.001
        cell = block(layout)
        layout.write(str(folder / f"{cell.name}.gds"))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
