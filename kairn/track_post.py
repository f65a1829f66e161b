"""Largest voltage across any bootstrap MOSFET of the track bench, read off the simulated netlist.

The devices and their terminal nets are taken from the kairn_bootstrap subcircuit that was
simulated (schematic or extraction), so a device that a layout slip connects to other nets is
judged on the nets it really has."""
import os
import re
import sys
from pathlib import Path

import numpy as np

from kairn.netlist import logical_lines, subcircuits

WAVES = "bootstrap_nets.txt"
MOSFET = re.compile(r"sky130_fd_pr__[np]fet_01v8\w*", re.I)


def instances(body, cell):
    """(name, nets) of every instance of cell in a subcircuit body."""
    for fields in body:
        nets = [field for field in fields[1:] if "=" not in field]
        if fields[0].startswith("x") and nets and nets[-1] == cell:
            yield fields[0], nets[:-1]


def device_pairs(cells_text, deck_text):
    """(label, kind, net a, net b[, net c]) for every judged voltage of every bootstrap MOSFET.

    Nets are the deck's vector names: a port of kairn_core maps to the deck's net on the xcore
    instance, a net inside the core to xcore.NET, and one inside a bootstrap to xcore.SIDE.NET.
    The body is judged against whichever of drain and source is nearer it at each instant, since
    a symmetric device's source is only known from the voltages."""
    cells = subcircuits(cells_text)
    deck = subcircuits(deck_text)
    if "kairn_bootstrap" not in cells:
        raise ValueError("the simulated netlist holds no subcircuit kairn_bootstrap")
    if "kairn_core" not in deck:
        raise ValueError("the deck holds no subcircuit kairn_core")
    ports, body = cells["kairn_bootstrap"]
    core_ports, core_body = deck["kairn_core"]
    top = [line.split() for line in logical_lines(deck_text) if line.startswith("xcore ")]
    if len(top) != 1 or top[0][-1] != "kairn_core":
        raise ValueError("the deck has no single xcore instance of kairn_core")
    top_nets = dict(zip(core_ports, top[0][1:-1]))

    def core_net(net):
        return top_nets.get(net, f"xcore.{net}")

    pairs = []
    sides = list(instances(core_body, "kairn_bootstrap"))
    if len(sides) != 2:
        raise ValueError(f"kairn_core holds {len(sides)} bootstrap instances, expected 2")
    for side, nets in sides:
        if len(nets) != len(ports):
            raise ValueError(f"{side} has {len(nets)} nets for {len(ports)} ports")
        outer = dict(zip(ports, nets))

        def net_of(net):
            return core_net(outer[net]) if net in outer else f"xcore.{side}.{net}"

        for fields in body:
            model = next((field for field in fields[1:] if MOSFET.fullmatch(field)), None)
            if model is None:
                continue
            drain, gate, source, bulk = (net_of(net) for net in fields[1:5])
            label = f"{side}.{fields[0]}"
            pairs += [(label, "ds", drain, source), (label, "gs", gate, source),
                      (label, "gd", gate, drain), (label, "bs", bulk, source, drain)]
    if not pairs:
        raise ValueError("kairn_bootstrap holds no MOSFET")
    return pairs


def read_waves(path):
    """Vector name -> samples of a wrdata file with a header line."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty")
    names = lines[0].split()
    if names[:1] != ["time"]:
        raise ValueError(f"{path}: no header line")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise ValueError(f"{path}: unparsed line") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(names):
        raise ValueError(f"{path}: {len(names)} columns in the header, rows do not match")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: value not finite")
    waves = {}
    for index, name in enumerate(names):
        match = re.fullmatch(r"v\(([\w.]+)\)", name.lower())
        waves[match.group(1) if match else name.lower()] = table[:, index]
    return waves


def stress(pairs, waves):
    """Largest judged voltage and the pair that set it."""
    def wave(net):
        if net not in waves:
            raise ValueError(f"net {net} of a bootstrap device is not in the waveform file")
        return waves[net]

    worst = (-1.0, None)
    for pair in pairs:
        label, kind, a, b = pair[:4]
        across = np.abs(wave(a) - wave(b))
        if kind == "bs":
            across = np.minimum(across, np.abs(wave(a) - wave(pair[4])))
        peak = float(across.max())
        if peak > worst[0]:
            worst = (peak, f"|V{kind}| of {label} ({a}, {b}) at {waves['time'][across.argmax()]:.4g} s")
    return worst


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        pairs = device_pairs((folder / "cells.spice").read_text(), (folder / "run.sp").read_text())
        value, where = stress(pairs, read_waves(folder / WAVES))
    except (OSError, ValueError) as error:
        print(f"track_post: {error}", file=sys.stderr)
        return 1
    print(f"largest device voltage: {where}, {len(pairs)} pairs")
    print(f"stress_v = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
