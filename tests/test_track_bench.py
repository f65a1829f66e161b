"""The track bench's stress figure, taken over every bootstrap MOSFET of the simulated netlist."""
import re
from pathlib import Path

import numpy as np
import pytest

from kairn import track_post

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def case_pairs():
    return track_post.device_pairs((CASES / "track_cells.spice").read_text(),
                                   (CASES / "track_run.sp").read_text())


def write_waves(path, waves):
    names = ["time"] + [f"v({name})" for name in waves]
    rows = zip(np.linspace(0, 1e-9, 5), *waves.values())
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows) + "\n")
    return track_post.read_waves(path)


def quiet_waves(pairs):
    return {net: np.zeros(5) for pair in pairs for net in pair[2:]}


def test_pairs_follow_the_simulated_netlist():
    pairs = {pair[:4] for pair in case_pairs()}
    assert ("xbsp.x0", "ds", "xcore.d0", "vinp") in pairs
    assert ("xbsn.x0", "ds", "xcore.db0", "vinn") in pairs
    assert ("xbsp.x1", "gd", "xcore.xbsp.pgate", "xcore.xbsp.gate") in pairs
    assert ("xbsn.x1", "bs", "xcore.xbsn.top", "xcore.xbsn.top") in pairs
    # four judged voltages for each of two mosfets on each side; the mim and the wire are not judged
    assert len(pairs) == 16


def case_stress(tmp_path, levels):
    pairs = case_pairs()
    waves = quiet_waves(pairs)
    waves.update({net: np.broadcast_to(level, 5).astype(float) for net, level in levels.items()})
    return track_post.stress(pairs, write_waves(tmp_path / "w.txt", waves))


def test_stress_names_the_largest_pair(tmp_path):
    value, where = case_stress(tmp_path, {"xcore.xbsn.gate": [0, 1.0, 2.0, 1.0, 0]})
    assert value == pytest.approx(2.0)
    assert "xbsn.x" in where


def test_body_is_judged_against_the_nearer_terminal(tmp_path):
    # the switch's source and drain move apart: the body is 3 V from one and 0.5 V from the other
    value, where = case_stress(tmp_path, {"vinp": 3.0, "xcore.d0": 0.5, "xcore.xbsp.gate": 1.75})
    assert value == pytest.approx(2.5)
    assert "Vds" in where


def test_a_net_without_a_waveform_fails(tmp_path):
    pairs = case_pairs()
    waves = quiet_waves(pairs)
    del waves["xcore.xbsp.pgate"]
    with pytest.raises(ValueError, match="xcore.xbsp.pgate"):
        track_post.stress(pairs, write_waves(tmp_path / "w.txt", waves))


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(vdd)\n0 1.8\n1e-9 x\n")
    with pytest.raises(ValueError):
        track_post.read_waves(path)


def test_the_deck_writes_every_net_of_the_bootstrap_schematic():
    deck = (ROOT / "bench" / "track.sp").read_text()
    pairs = track_post.device_pairs((ROOT / "spice" / "kairn_bootstrap.spice").read_text(),
                                    (ROOT / "spice" / "kairn_core.spice").read_text() + deck)
    assert len(pairs) > 300, "too few judged voltages read from kairn_bootstrap.spice"
    written = set(re.findall(r"v\(([\w.]+)\)", " ".join(
        line for line in deck.lower().splitlines() if line.startswith("set nets"))))
    missing = {net for pair in pairs for net in pair[2:]} - written
    assert not missing, f"not written by the track bench: {sorted(missing)}"
