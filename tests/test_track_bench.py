"""The track bench's stress figure covers every MOSFET of the bootstrap on both sides."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_every_bootstrap_mosfet_is_in_the_stress_lists():
    netlist = (ROOT / "spice/kairn_bootstrap.spice").read_text()
    devices = re.findall(r"^(x\S+)\s.*sky130_fd_pr__[np]fet_01v8", netlist, re.I | re.M)
    assert devices, "no MOSFET read from kairn_bootstrap.spice"
    deck = (ROOT / "bench/track.sp").read_text().lower()
    missing = [f"{side}.{name}" for name in devices for side in ("xbsp", "xbsn")
               if f"m.xcore.{side}.{name.lower()}.msky130_fd_pr__" not in deck]
    assert not missing, f"not in the track bench's stress lists: {missing}"
