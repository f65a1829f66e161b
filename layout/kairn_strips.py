import math
import os
import re
from collections import defaultdict
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"

UNIT_FF = 0.2
WEIGHTS = [1, 2, 4, 8, 16, 32, 64, 64, 64, 1]
COMMON_UM = 2.0
ROW_UM = 12.0
SHIELD_MARGIN_UM = 1.0
TRIM_ROOM_UM = 0.6
BAND_ORDER = [0, 1, 2, 3, 4, 5, 6, 7, 8, 9]
# a weight's rows are at least as tall as its driver pair beside them
BAND_ROWS = 4
STUB_UM = 2.0
TAB_STEP_UM = 0.8
COLUMN_UM = 20.0
# the top-plate route to the switches runs further below the array than the extractor's halo
DROP_UM = 9.0
SWITCH_GAP_UM = 2.0
# top rows between short bottom rows stop at a spine of their own instead of reaching the main
# spine, which takes their unused length off the shield; the spine keeps this gap to the strip ends
SHORT_START_UM = 5.0
SPINE_GAP_UM = 1.5

GDS_LAYERS = {"met1": (68, 20), "met4": (71, 20)}
LABEL_LAYERS = {"met1": (68, 5), "met4": (71, 5)}


def read_tech(path):
    text = path.read_text()
    drc = text[text.index("\ndrc\n"):]
    extract = text[text.index("\nextract\n"):]

    def rule(kind, layer):
        found = re.search(rf"^\s*{kind}\s+{layer}\S*\s+(?:{layer}\S*\s+)?(\d+)", drc, re.M)
        return int(found.group(1)) / 1000.0

    def numbers(pattern):
        found = re.search(pattern, extract, re.M)
        if not found:
            raise ValueError(f"no rule in the tech file for {pattern}")
        return [float(value) for value in found.groups()]

    tech = {
        "m4_width": rule("width", "allm4"),
        "m4_space": rule("spacing", "allm4"),
    }
    tech["m4_side"], tech["m4_side_offset"] = numbers(r"^\s*defaultsidewall\s+allm4\s+metal4\s+([\d.]+)\s+([\d.]+)")
    tech["m4_m1_area"], = numbers(r"^\s*defaultoverlap\s+allm4\s+metal4\s+allm1\s+metal1\s+([\d.]+)")
    tech["m4_m1_fringe"], = numbers(r"^\s*defaultsideoverlap\s+allm4\s+metal4\s+allm1\s+metal1\s+([\d.]+)")
    tech["m4_sub_area"], = numbers(r"^\s*defaultareacap\s+allm4\s+metal4\s+([\d.]+)")
    tech["m4_sub_fringe"], = numbers(r"^\s*defaultperimeter\s+allm4\s+metal4\s+([\d.]+)")
    # the shield's own edges fringe up to the strips beyond them
    tech["m1_m4_fringe"], = numbers(r"^\s*defaultsideoverlap\s+allm1\s+metal1\s+allm4\s+metal4\s+([\d.]+)")
    tech["halo"] = numbers(r"^\s*sidehalo\s+([\d.]+)")[0]
    tech["shield_halo"] = numbers(r"^\s*fringeshieldhalo\s+([\d.]+)")[0]
    return tech


# Magic's extractor spreads an edge's fringe over the halo beside it: the layer below, from a
# distance n to f off the edge, takes the share reach(f) - reach(n) of the fringe per unit length,
# reach(d) = 2/pi atan(k d), where k is 0.02 um^-1 for each aF/um^2 of the pair's area capacitance,
# a constant of the extractor's own and not of the tech file
REACH_PER_AREA_CAP = 0.02


def reach(area_cap, distance):
    return 2 / math.pi * math.atan(REACH_PER_AREA_CAP * area_cap * distance)


def extent(box, axis):
    """A rectangle (x0, y0, x1, y1) across an edge of this axis (along its normal) and along it;
    an edge of axis "x" stands at one x and runs along y."""
    x0, y0, x1, y1 = box
    return ((x0, x1), (y0, y1)) if axis == "x" else ((y0, y1), (x0, x1))


def covered(edge, box, outward):
    """A rectangle's span along the outward normal of an edge, as (near, far) off the edge, or None.
    edge: (axis, position, t0, t1), the edge at x (axis "x") or y = position, from t0 to t1."""
    axis, position, t0, t1 = edge
    (low, high), _ = extent(box, axis)
    if outward > 0:
        near, far = low - position, high - position
    else:
        near, far = position - high, position - low
    if far <= 0:
        return None
    return max(near, 0.0), far


class Strip:
    def __init__(self, net, x0, x1, y0, y1, side="p"):
        self.net, self.side = net, side
        self.x0, self.x1, self.y0, self.y1 = x0, x1, y0, y1

    @property
    def box(self):
        return self.x0, self.y0, self.x1, self.y1


def bands(unit_um):
    # rows from the bottom, one weight after another: its own pieces, then its c' piece;
    # every piece ends on the row's right end, where its stub leaves the array
    rows = []
    spans = []
    for bit in BAND_ORDER:
        length = COMMON_UM + WEIGHTS[bit] * unit_um
        count = max(math.ceil(length / (ROW_UM - TRIM_ROOM_UM)), BAND_ROWS - 1)
        first = len(rows)
        rows.extend([(bit, "own", count)] * count)
        rows.append((bit, "other", 1))
        spans.append((bit, first, len(rows) - 1))
    return rows, spans


def row_y(index, pitch):
    group, upper = divmod(index, 2)
    return (3 * group + 1 + upper) * pitch


def place(tech, unit_um, rows, trims):
    width, space = tech["m4_width"], tech["m4_space"]
    pitch = width + space
    strips = []
    for index, (bit, side, count) in enumerate(rows):
        y0 = row_y(index, pitch)
        if side == "own":
            length = (COMMON_UM + WEIGHTS[bit] * unit_um + trims[bit]) / count
            end, net = STUB_UM, f"d{bit}"
        else:
            length = COMMON_UM
            end, net = STUB_UM + TAB_STEP_UM, f"db{bit}"
        strips.append(Strip(net, ROW_UM - length, ROW_UM + end, y0, y0 + width))

    # top-plate rows beside every pair of bottom rows, joined by a spine at the row starts;
    # the spine runs on below the array, where the bottom top-plate row shields the route
    tops = (len(rows) + 1) // 2 + 1
    bottoms = list(strips)
    starts = [min([s.x0 for s in bottoms if abs(s.y0 - 3 * group * pitch) < 2.5 * pitch], default=-space)
              for group in range(tops)]
    short = [start > SHORT_START_UM for start in starts]
    left = [-space] * tops
    group = 0
    while group < tops:
        if not short[group]:
            group += 1
            continue
        first = group
        while group < tops and short[group]:
            group += 1
        # a run of short rows joins the full row next to it through its own spine, which abuts that
        # row, and the short rows start at the spine's far edge: no two pieces overlap, so that no
        # edge or area is counted twice
        if group < tops:
            y0, y1 = 3 * first * pitch, 3 * group * pitch
        else:
            y0, y1 = 3 * (first - 1) * pitch + width, 3 * (group - 1) * pitch + width
        crossed = [s.x0 for s in bottoms if s.y1 > y0 and s.y0 < y1]
        right = min(crossed) - SPINE_GAP_UM
        strips.append(Strip("topp", right - width, right, y0, y1))
        for run in range(first, group):
            left[run] = right
    for group in range(tops):
        y0 = 3 * group * pitch
        strips.append(Strip("topp", left[group], ROW_UM, y0, y0 + width))
    height = 3 * (tops - 1) * pitch + width
    reach = 3 * max(group for group in range(tops) if not short[group]) * pitch + width
    strips.append(Strip("topp", -space - width, -space, -SHIELD_MARGIN_UM, reach))
    strips.append(Strip("topp", -space - width, -space, -DROP_UM, -SHIELD_MARGIN_UM))
    axis = 2 * ROW_UM + 2 * STUB_UM + 2 * TAB_STEP_UM + COLUMN_UM
    strips.append(Strip("topp", -space, axis / 2 - SWITCH_GAP_UM / 2, -DROP_UM, -DROP_UM + width))
    return strips, height


def mirror(strips):
    # the n array is the p array turned about the driver column, with d and db exchanged
    rename = {"topp": "topn"}
    for bit in range(10):
        rename[f"d{bit}"], rename[f"db{bit}"] = f"db{bit}", f"d{bit}"
    axis = 2 * ROW_UM + 2 * STUB_UM + 2 * TAB_STEP_UM + COLUMN_UM
    return [Strip(rename[s.net], axis - s.x1, axis - s.x0, s.y0, s.y1, "n") for s in strips]


def facing(strips, halo):
    # nearest same-layer edge above and to the right of each strip, as the extractor pairs them,
    # each pair once: (strip, neighbour, axis, length facing, gap)
    pairs = []
    for a in strips:
        for edge, outward in edges(a.box):
            if outward > 0:
                pairs += [(a, b, edge[0], t1 - t0, gap)
                          for t0, t1, b, gap in beside(a, edge, outward, strips, halo) if b is not None]
    return pairs


def shared_area(a, b):
    return max(min(a[2], b[2]) - max(a[0], b[0]), 0.0) * max(min(a[3], b[3]) - max(a[1], b[1]), 0.0)


def edges(box):
    """The four edges of a rectangle (x0, y0, x1, y1), each with its outward direction."""
    x0, y0, x1, y1 = box
    return [(("x", x0, y0, y1), -1), (("x", x1, y0, y1), 1), (("y", y0, x0, x1), -1), (("y", y1, x0, x1), 1)]


def beside(s, edge, outward, strips, halo):
    """The edge cut where other strips face it within the halo, nearest first, as (t0, t1, strip,
    gap), and where none does, as (t0, t1, None, None)."""
    axis, position, t0, t1 = edge
    found = []
    for b in strips:
        if b is s:
            continue
        (low, high), along = extent(b.box, axis)
        gap = low - position if outward > 0 else position - high
        if -1e-9 <= gap <= halo and along[1] > t0 and along[0] < t1:
            found.append((max(gap, 0.0), along, b))
    spans, result = [(t0, t1)], []
    for gap, (low, high), b in sorted(found, key=lambda item: item[0]):
        remaining = []
        for s0, s1 in spans:
            o0, o1 = max(s0, low), min(s1, high)
            if o1 - o0 > 1e-9:
                result.append((o0, o1, b, gap))
                remaining += [span for span in ((s0, o0), (o1, s1)) if span[1] - span[0] > 1e-9]
            else:
                remaining.append((s0, s1))
        spans = remaining
    return result + [(s0, s1, None, None) for s0, s1 in spans]


def couplings(strips, tech, shield_boxes):
    caps = defaultdict(float)
    stray = defaultdict(float)
    tops = {"p": "topp", "n": "topn"}

    def add(net_a, net_b, value_af, strip=None):
        if net_a != net_b:
            caps[tuple(sorted((net_a, net_b)))] += value_af
        if strip is not None and not strip.net.startswith("top") and net_b == tops["n" if strip.side == "p" else "p"]:
            stray[strip.side] += value_af

    pairs = facing(strips, tech["halo"])

    # lateral coupling between strips
    for a, b, _, overlap, gap in pairs:
        value = tech["m4_side"] * overlap / (gap + tech["m4_side_offset"])
        add(a.net, b.net, value, a)
        if not b.net.startswith("top") and a.net == tops["n" if b.side == "p" else "p"]:
            stray[b.side] += value

    # ground: the area over the shield to it and the rest to the substrate; each edge's fringe
    # over the halo beside it, cut short by the nearest strip within the shield halo, to the
    # shield where the shield lies under it and otherwise to the substrate, which the macro's taps
    # join to vss; and the shield's own edges' fringe up to strips beyond them
    m1_area, m1_fringe = tech["m4_m1_area"], tech["m4_m1_fringe"]
    sub_area, sub_fringe = tech["m4_sub_area"], tech["m4_sub_fringe"]
    for s in strips:
        over = sum(shared_area(s.box, shield) for shield in shield_boxes)
        value = m1_area * over + sub_area * ((s.x1 - s.x0) * (s.y1 - s.y0) - over)
        for edge, outward in edges(s.box):
            for t0, t1, _, stop in beside(s, edge, outward, strips, tech["shield_halo"]):
                depth = tech["halo"] if stop is None else min(stop, tech["halo"])
                # cut where a shield's side crosses the edge, so that each piece lies beside a
                # shield along its whole length or not at all
                cuts = sorted({t0, t1} | {t for shield in shield_boxes for t in extent(shield, edge[0])[1]
                                          if t0 < t < t1})
                for u0, u1 in zip(cuts, cuts[1:]):
                    piece = (edge[0], edge[1], u0, u1)
                    shielded_m1 = shielded_sub = 0.0
                    for shield in shield_boxes:
                        along = extent(shield, edge[0])[1]
                        span = covered(piece, shield, outward)
                        if span is None or not along[0] <= (u0 + u1) / 2 <= along[1]:
                            continue
                        near, far = min(span[0], depth), min(span[1], depth)
                        shielded_m1 += reach(m1_area, far) - reach(m1_area, near)
                        shielded_sub += reach(sub_area, far) - reach(sub_area, near)
                    seen = 1.0 if stop is None else reach(sub_area, stop)
                    value += (u1 - u0) * (m1_fringe * shielded_m1 + sub_fringe * (seen - shielded_sub))
        add(s.net, "vss", value)
    # no other met1 lies within the halo of a shield's edge to cut it short
    for shield in shield_boxes:
        for edge, outward in edges(shield):
            for s in strips:
                along = extent(s.box, edge[0])[1]
                length = min(along[1], edge[3]) - max(along[0], edge[2])
                span = covered(edge, s.box, outward)
                if length <= 0 or span is None:
                    continue
                near, far = min(span[0], tech["halo"]), min(span[1], tech["halo"])
                add(s.net, "vss", tech["m1_m4_fringe"] * length * (reach(m1_area, far) - reach(m1_area, near)))

    return caps, stray


def shields(height):
    # met1 under each array, stopping short of the vias at the stub ends
    near = ROW_UM + SHIELD_MARGIN_UM
    axis = 2 * ROW_UM + 2 * STUB_UM + 2 * TAB_STEP_UM + COLUMN_UM
    left = -0.6 - SHIELD_MARGIN_UM
    y0, y1 = -SHIELD_MARGIN_UM, height + SHIELD_MARGIN_UM
    return [(left, y0, near, y1), (axis - near, y0, axis - left, y1)]


def layout(strips, height):
    cell_layout = db.Layout()
    cell_layout.dbu = 0.001
    top = cell_layout.create_cell("kairn_strips")
    index = {name: cell_layout.layer(*number) for name, number in GDS_LAYERS.items()}
    labels = {name: cell_layout.layer(*number) for name, number in LABEL_LAYERS.items()}
    for s in strips:
        top.shapes(index["met4"]).insert(db.DBox(s.x0, s.y0, s.x1, s.y1))
        top.shapes(labels["met4"]).insert(db.DText(s.net, db.DTrans((s.x0 + s.x1) / 2, (s.y0 + s.y1) / 2)))
    for x0, y0, x1, y1 in shields(height):
        top.shapes(index["met1"]).insert(db.DBox(x0, y0, x1, y1))
        top.shapes(labels["met1"]).insert(db.DText("vss", db.DTrans(x0 + 0.5, y0 + 0.5)))
    return cell_layout


def drawing(strips, height, spans, tech):
    # plain rectangles for the magic script: strips, shields, stub-end vias and the driver bands
    pitch = tech["m4_width"] + tech["m4_space"]
    lines = [f"rect met4 {s.net} {s.x0:.3f} {s.y0:.3f} {s.x1:.3f} {s.y1:.3f}" for s in strips]
    lines += [f"rect met1 vss {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}" for x0, y0, x1, y1 in shields(height)]
    for s in strips:
        if s.net.startswith("top"):
            continue
        # the via pad grows towards the empty top-plate track beside the stub
        group_offset = round(s.y0 / pitch) % 3
        grow = -1 if group_offset == 1 else 1
        end = s.x1 if s.side == "p" else s.x0
        lines.append(f"tab {s.side} {s.net} {end:.3f} {s.y0:.3f} {s.y1:.3f} {grow}")
    for bit, first, last in spans:
        lines.append(f"band {bit} {row_y(first, pitch):.3f} {row_y(last, pitch) + tech['m4_width']:.3f}")
    axis = 2 * ROW_UM + 2 * STUB_UM + 2 * TAB_STEP_UM + COLUMN_UM
    lines.append(f"column {ROW_UM + STUB_UM + TAB_STEP_UM:.3f} {axis - ROW_UM - STUB_UM - TAB_STEP_UM:.3f}")
    return "\n".join(lines) + "\n"


def main():
    tech = read_tech(TECH)

    per_um = tech["m4_side"] / (tech["m4_space"] + tech["m4_side_offset"]) / 1000.0
    unit_um = UNIT_FF / per_um
    rows, spans = bands(unit_um)

    # trim each weight's own pieces until the estimate lands on its target; gaps in a bottom row
    # let the top plate see the next bottom row, which shifts the weights
    trims = [0.0] * 10
    for _ in range(30):
        upper, height = place(tech, unit_um, rows, trims)
        strips = upper + mirror(upper)
        caps, stray = couplings(strips, tech, shields(height))
        for bit in range(10):
            pair = (caps[tuple(sorted((f"d{bit}", "topp")))] - caps[tuple(sorted((f"db{bit}", "topp")))]) / 1000.0
            trims[bit] -= 0.7 * (pair / UNIT_FF - WEIGHTS[bit]) * unit_um
    upper, height = place(tech, unit_um, rows, trims)
    strips = upper + mirror(upper)
    caps, stray = couplings(strips, tech, shields(height))

    build = ROOT / "build"
    build.mkdir(exist_ok=True)
    layout(strips, height).write(str(build / "kairn_strips.gds"))
    (build / "kairn_strips.txt").write_text(drawing(strips, height, spans, tech))

    nets = ["topp", "topn"] + [f"d{k}" for k in range(10)] + [f"db{k}" for k in range(10)] + ["vss"]
    lines = [
        "* written by layout/kairn_strips.py",
        ".subckt kairn_strips " + " ".join(nets),
    ]
    for number, ((net_a, net_b), value) in enumerate(sorted(caps.items(), key=lambda item: nets.index(item[0][0]) * 100 + nets.index(item[0][1]))):
        if value >= 0.05:
            lines.append(f"c{number} {net_a} {net_b} {value / 1000.0:.5f}f")
    lines.append(".ends")
    (ROOT / "spice" / "kairn_strips.spice").write_text("\n".join(lines) + "\n")

    def cap(net_a, net_b):
        return caps.get(tuple(sorted((net_a, net_b))), 0.0) / 1000.0

    for side, top, other, own, opposite in (("p", "topp", "topn", "d", "db"), ("n", "topn", "topp", "db", "d")):
        switched = sum(cap(f"{own}{k}", top) - cap(f"{opposite}{k}", top) for k in range(10))
        total = sum(value for pair, value in caps.items() if top in pair) / 1000.0
        overhead = sum(cap(f"{own}{k}", top) + cap(f"{opposite}{k}", top) for k in range(10)) - switched
        print(f"ctop_{side}_ff = {total:.3f}")
        print(f"alpha_{side} = {switched / total:.4f}")
        print(f"switched_{side}_ff = {switched:.3f}")
        print(f"overhead_{side}_pct = {100 * overhead / switched:.2f}")
        print(f"cp_{side}_af = {stray[side]:.2f}")
        errors = [(cap(f"{own}{k}", top) - cap(f"{opposite}{k}", top)) / UNIT_FF - WEIGHTS[k] for k in range(10)]
        print(f"weight_error_{side}_units = {max(errors, key=abs):.4f}")
    print(f"array_um = {max(s.x1 for s in strips) - min(s.x0 for s in strips):.2f} x {height + DROP_UM:.2f}")
    print(f"unit_length_um = {unit_um:.4f}")


if __name__ == "__main__":
    main()
