"""The track bench's stress figure covers every terminal pair of every bootstrap MOSFET."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIDES = {"xbsp": ("vinp", "xcore.d"), "xbsn": ("vinn", "xcore.db")}


def core_net(net, side):
    net = net.lower()
    vin, strip = SIDES[side]
    if net in ("vdd", "vss", "track"):
        return net
    if net == "vin":
        return vin
    if re.fullmatch(r"out\d", net):
        return strip + net[3:]
    return f"xcore.{side}.{net}"


def required_pairs():
    pairs = set()
    netlist = (ROOT / "spice/kairn_bootstrap.spice").read_text()
    for line in netlist.splitlines():
        fields = line.split()
        if len(fields) < 6 or not re.fullmatch(r"sky130_fd_pr__[np]fet_01v8\w*", fields[5]):
            continue
        drain, gate, source, body = fields[1:5]
        for side in SIDES:
            for a, b in ((drain, source), (gate, source), (gate, drain), (body, source)):
                a, b = core_net(a, side), core_net(b, side)
                if a != b:
                    pairs.add(frozenset((a, b)))
    return pairs


def measured_pairs(deck):
    return {frozenset(pair) for pair in re.findall(r"v\(([\w.]+),([\w.]+)\)", deck.lower())}


def test_every_bootstrap_terminal_pair_is_measured():
    required = required_pairs()
    assert len(required) > 100, "too few MOSFET terminal pairs read from kairn_bootstrap.spice"
    missing = required - measured_pairs((ROOT / "bench/track.sp").read_text())
    assert not missing, f"not in the track bench's stress lists: {sorted(map(sorted, missing))}"
