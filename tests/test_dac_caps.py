import pytest

from kairn import dac_caps

CASES = "tests/cases"
WEIGHTS = [1, 2, 4, 8, 16, 32, 64, 64, 64, 1]


def test_weights_of_a_known_netlist():
    caps = dac_caps.couplings(f"{CASES}/dac_caps_good.spice", "kairn_cdac")
    table = dac_caps.weights(caps)
    for bit, weight in enumerate(WEIGHTS):
        assert table[("topp", bit)] == pytest.approx(0.2 * weight, abs=1e-6)
        assert table[("topn", bit)] == pytest.approx(0.2 * weight, abs=1e-6)
    assert dac_caps.top_plate_ff(caps, "topn") == pytest.approx(10 + 0.2 * (2 * 10 + sum(WEIGHTS)), abs=1e-6)


def test_error_against_the_script_keeps_its_sign_and_place():
    table = dac_caps.weights(dac_caps.couplings(f"{CASES}/dac_caps_good.spice", "kairn_cdac"))
    script = dict(table)
    script[("topn", 5)] = table[("topn", 5)] / 0.8
    error, worst = dac_caps.script_error_pct(table, script)
    assert worst == ("topn", 5)
    assert error == pytest.approx(-20.0, abs=1e-6)


@pytest.mark.parametrize("name", ["dac_caps_garbled.spice", "dac_caps_no_cell.spice",
                                  "no_such_file.spice", "codes_empty.txt"])
def test_bad_netlists_fail(name):
    with pytest.raises((ValueError, OSError)):
        dac_caps.couplings(f"{CASES}/{name}", "kairn_cdac")


def test_the_script_netlist_reads():
    caps = dac_caps.couplings("spice/kairn_strips.spice", "kairn_strips")
    table = dac_caps.weights(caps)
    assert table[("topp", 6)] == pytest.approx(12.8, rel=0.05)
