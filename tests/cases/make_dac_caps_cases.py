# writes the dac_caps_*.spice cases: a kairn_cdac netlist whose weights are 0.2 fF a unit on
# each top plate over 0.2 fF of common strip, in mixed units and split pieces, a garbled copy,
# one without the cell and one that lost the strips of a cell
import re

WEIGHTS = [1, 2, 4, 8, 16, 32, 64, 64, 64, 1]
UNIT_FF = 0.2

lines = ["* test netlist", ".subckt kairn_other topp d0 vss", "c0 topp d0 99f", ".ends",
         ".subckt kairn_cdac topp topn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 db0 db1 db2 db3 db4 db5",
         "+ db6 db7 db8 db9 vss"]
number = 0
for bit, weight in enumerate(WEIGHTS):
    own = (weight + 1) * UNIT_FF
    # the own strip in two pieces, one in aF and one in farads with the nets swapped
    lines.append(f"C{number} d{bit} topp {own * 600:.4f}a")
    lines.append(f"C{number + 1} topp d{bit} {own * 0.4e-15:.6e}")
    lines.append(f"C{number + 2} db{bit} topp {UNIT_FF:.4f}f")
    lines.append(f"C{number + 3} db{bit} topn {own:.4f}fF")
    lines.append(f"C{number + 4} d{bit} topn {UNIT_FF:.4f}f m=1")
    lines.append(f"C{number + 5} d{bit} vss 1.5f")
    number += 6
lines += ["C900 topp vss 10f", "C901 topn vss 10f", "C902 topp topp 5f", ".ends"]


def write(name, rows):
    with open(f"tests/cases/{name}", "w") as out:
        out.write("\n".join(rows) + "\n")


write("dac_caps_good.spice", lines)
garbled = list(lines)
garbled[12] = garbled[12].rsplit(" ", 1)[0] + " 0.2.1f"
write("dac_caps_garbled.spice", garbled)
write("dac_caps_no_cell.spice", lines[:4])
# the cell of weight 8 lost: its strip nets have no capacitance at all
incomplete = [line for line in lines if not (line.startswith("C") and re.search(r"\bdb?3\b", line))]
write("dac_caps_incomplete.spice", incomplete)
