import math
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "polyres": (66, 13), "rpm": (86, 20),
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


BLOCKS = [sopxo_amp]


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
