import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import draw
from draw import rect, cuts

# resistor body marker and poly implant, which draw's table lacks
draw.LAYERS.update(polyres=(66, 13), rpm=(86, 20))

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
    (vddio, reference_end), reference_spare = res_high_po(cell, reference_x, 0.0, 160.0, 2)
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
    for spare in (feedback_spare, reference_spare, gate_spare):
        for head in spare:
            run = min(runs, key=lambda x: abs(x + 0.25 - head.center().x))
            rect(cell, "met1", min(head.left, run), head.bottom, max(head.right, run + 0.5), head.top)

    # nbias from the reference to rg and down to the diode
    rect(cell, "met1", reference_end.left, -1.3, reference_end.right, reference_end.bottom)
    rect(cell, "met1", gate_start.left, -1.3, gate_start.right, gate_start.bottom)
    rect(cell, "met1", reference_end.left, -1.3, gate_start.right, -0.8)

    # mirror diode, two fingers sharing the drain, dummies at both ends
    drain_x = (reference_end.right + gate_start.left) / 2
    strip_x = draw.STRIP / 2 + 2 * (0.5 + draw.STRIP)
    diode = draw.mos(cell, "nfet_01v8_lvt", drain_x - strip_x, -3.5, 1.0, 0.5, 2, gate="top")
    draw.via_stack(cell, diode.strips[2], diode.gate_y, "li", "met1")
    rect(cell, "met1", drain_x - 0.115, diode.bottom, drain_x + 0.115, -0.8)

    # sources, dummies and the substrate tie on vss
    draw.tap(cell, "p", diode.strips[0] - 0.5, tap_y[0], diode.strips[-1] + 0.5, tap_y[1])
    rect(cell, "met1", runs[0], tap_y[0], runs[-1] + 0.5, tap_y[1])
    for index in (0, 1, 3, 4):
        x = diode.strips[index]
        rect(cell, "met1", x - 0.115, tap_y[1] - 0.1, x + 0.115, diode.top)

    # ports
    for name, head in (("XI", xi), ("XO", xo), ("VDDIO", vddio), ("NG", ng)):
        draw.port(cell, name, "met1", head.center().x, head.center().y)
    draw.port(cell, "NBIAS", "met1", drain_x, -1.05)
    draw.port(cell, "VSS", "met1", runs[0] + 0.25, (tap_y[0] + tap_y[1]) / 2)
    return cell


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    folder.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    sopxo_bias(layout)
    layout.write(str(folder / "sopxo_bias.gds"))
