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
ROW_UM = 24.0
SEAM_UM = 0.6
SHIELD_MARGIN_UM = 1.0
MIN_PIECE_UM = 0.8
TRIM_ROOM_UM = 0.6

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
    heights = {}
    for layer in ("allm1", "allm4"):
        bottom, thickness = numbers(rf"^\s*height\s+{layer}\s+([\d.]+)\s+([\d.]+)")
        heights[layer] = (bottom, bottom + thickness)
    tech["m4_over_m1"] = heights["allm4"][0] - heights["allm1"][1]
    tech["halo"] = numbers(r"^\s*sidehalo\s+([\d.]+)")[0]
    return tech


class Strip:
    def __init__(self, net, x0, x1, y0, y1, side="p"):
        self.net, self.side = net, side
        self.x0, self.x1, self.y0, self.y1 = x0, x1, y0, y1


def pack(tech, unit_um, room=None):
    # bottom-plate pieces, largest cells first, first fit along the rows
    space = tech["m4_space"]
    pieces = []
    for bit in sorted(range(10), key=lambda k: -WEIGHTS[k]):
        pieces.append((COMMON_UM, bit, "other"))
        pieces.append((COMMON_UM + WEIGHTS[bit] * unit_um, bit, "own"))

    rows = [[]]
    free = ROW_UM
    count = defaultdict(int)
    for length, bit, side in pieces:
        left = length
        while left > 0:
            if free < MIN_PIECE_UM:
                rows.append([])
                free = ROW_UM
            take = min(left, free)
            if 0 < left - take < MIN_PIECE_UM:
                take = left - MIN_PIECE_UM
            if take < MIN_PIECE_UM:
                rows.append([])
                free = ROW_UM
                continue
            trimmed = side == "own" and room is not None and room[bit] == count[bit]
            rows[-1].append([take, bit, side, trimmed])
            free -= take + space + (TRIM_ROOM_UM if trimmed else 0.0)
            left -= take
            if side == "own":
                count[bit] += 1
    if len(rows) % 2:
        rows.append([])
    if room is None:
        # leave trim room after each weight's longest piece, then pack again
        longest = {}
        for row in rows:
            for length, bit, side, _ in row:
                if side == "own":
                    longest.setdefault(bit, []).append(length)
        return pack(tech, unit_um, {bit: lengths.index(max(lengths)) for bit, lengths in longest.items()})
    return rows


def place(tech, rows, trims):
    width, space = tech["m4_width"], tech["m4_space"]
    pitch = width + space

    # rows from the seam: bottom, top plate, bottom, repeated
    strips = []
    tops = len(rows) // 2
    bottoms = []
    for index in range(tops):
        for offset, row in ((0, rows[2 * index]), (2, rows[2 * index + 1])):
            y0 = SEAM_UM / 2 + (3 * index + offset) * pitch
            x = 0.0
            for length, bit, side, last in row:
                # the trimmed end grows into room left for it, so no other piece moves
                net = f"d{bit}" if side == "own" else f"db{bit}"
                bottoms.append(Strip(net, x, x + length + (trims[bit] if last else 0.0), y0, y0 + width))
                x += length + space + (TRIM_ROOM_UM if last else 0.0)
    end = max(s.x1 for s in bottoms)
    strips.extend(bottoms)
    # top-plate rows joined by a spine beside the row starts
    for index in range(tops):
        y0 = SEAM_UM / 2 + (3 * index + 1) * pitch
        strips.append(Strip("topp", -space, end, y0, y0 + width))
    height = SEAM_UM / 2 + 3 * tops * pitch - space
    strips.append(Strip("topp", -space - width, -space, SEAM_UM / 2 + pitch, height - pitch))
    return strips, height, end


def mirror(strips):
    rename = {"topp": "topn"}
    for bit in range(10):
        rename[f"d{bit}"], rename[f"db{bit}"] = f"db{bit}", f"d{bit}"
    return [Strip(rename[s.net], s.x0, s.x1, -s.y1, -s.y0, "n") for s in strips]


def facing(strips, halo):
    # nearest same-layer edge above and to the right of each strip, as the extractor pairs them
    pairs = []
    for a in strips:
        for axis in ("y", "x"):
            if axis == "y":
                span, edge = (a.x0, a.x1), a.y1
                candidates = [b for b in strips if b is not a and b.y0 >= edge - 1e-9
                              and b.y0 - edge <= halo and b.x1 > span[0] and b.x0 < span[1]]
                distance = lambda b: b.y0 - edge
                along = lambda b: (b.x0, b.x1)
            else:
                span, edge = (a.y0, a.y1), a.x1
                candidates = [b for b in strips if b is not a and b.x0 >= edge - 1e-9
                              and b.x0 - edge <= halo and b.y1 > span[0] and b.y0 < span[1]]
                distance = lambda b: b.x0 - edge
                along = lambda b: (b.y0, b.y1)
            open_spans = [span]
            for b in sorted(candidates, key=distance):
                low, high = along(b)
                remaining = []
                for s0, s1 in open_spans:
                    o0, o1 = max(s0, low), min(s1, high)
                    if o1 - o0 > 1e-9:
                        pairs.append((a, b, axis, o1 - o0, distance(b)))
                        if o0 > s0:
                            remaining.append((s0, o0))
                        if s1 > o1:
                            remaining.append((o1, s1))
                    else:
                        remaining.append((s0, s1))
                open_spans = remaining
    return pairs


def couplings(strips, tech):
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

    # shield below: area, plus the share of each edge's fringe that a neighbour does not take
    near = defaultdict(list)
    for a, b, axis, overlap, gap in pairs:
        near[(id(a), axis, "high")].append((overlap, gap))
        near[(id(b), axis, "low")].append((overlap, gap))
    area, fringe, height = tech["m4_m1_area"], tech["m4_m1_fringe"], tech["m4_over_m1"]
    for s in strips:
        value = area * (s.x1 - s.x0) * (s.y1 - s.y0)
        for axis, length in (("y", s.x1 - s.x0), ("x", s.y1 - s.y0)):
            for side in ("low", "high"):
                covered = 0.0
                for overlap, gap in near[(id(s), axis, side)]:
                    value += fringe * overlap * 2 / math.pi * math.atan(gap / height)
                    covered += overlap
                value += fringe * max(length - covered, 0.0)
        add(s.net, "vss", value)

    return caps, stray


def layout(strips, height, end):
    cell_layout = db.Layout()
    cell_layout.dbu = 0.001
    top = cell_layout.create_cell("kairn_strips")
    index = {name: cell_layout.layer(*number) for name, number in GDS_LAYERS.items()}
    labels = {name: cell_layout.layer(*number) for name, number in LABEL_LAYERS.items()}
    for s in strips:
        top.shapes(index["met4"]).insert(db.DBox(s.x0, s.y0, s.x1, s.y1))
        top.shapes(labels["met4"]).insert(db.DText(s.net, db.DTrans((s.x0 + s.x1) / 2, (s.y0 + s.y1) / 2)))
    left = min(s.x0 for s in strips) - SHIELD_MARGIN_UM
    top.shapes(index["met1"]).insert(db.DBox(left, -height - SHIELD_MARGIN_UM, end + SHIELD_MARGIN_UM,
                                             height + SHIELD_MARGIN_UM))
    top.shapes(labels["met1"]).insert(db.DText("vss", db.DTrans(left + 0.5, 0)))
    return cell_layout


def main():
    tech = read_tech(TECH)

    per_um = tech["m4_side"] / (tech["m4_space"] + tech["m4_side_offset"]) / 1000.0
    unit_um = UNIT_FF / per_um
    rows = pack(tech, unit_um)

    # trim each weight's own strip at its longest piece until the estimate lands on its target;
    # gaps in a bottom row let the top plate see the confronting row, which shifts the weights
    trims = [0.0] * 10
    for _ in range(20):
        upper, height, end = place(tech, rows, trims)
        strips = upper + mirror(upper)
        caps, stray = couplings(strips, tech)
        for bit in range(10):
            pair = (caps[tuple(sorted((f"d{bit}", "topp")))] - caps[tuple(sorted((f"db{bit}", "topp")))]) / 1000.0
            trims[bit] -= 0.7 * (pair / UNIT_FF - WEIGHTS[bit]) * unit_um
    upper, height, end = place(tech, rows, trims)
    strips = upper + mirror(upper)
    caps, stray = couplings(strips, tech)

    build = ROOT / "build"
    build.mkdir(exist_ok=True)
    layout(strips, height, end).write(str(build / "kairn_strips.gds"))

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
    print(f"array_um = {end - min(s.x0 for s in strips):.2f} x {2 * height:.2f}")
    print(f"unit_length_um = {unit_um:.4f}")


if __name__ == "__main__":
    main()
