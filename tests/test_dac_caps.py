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


def test_the_substrate_counts_as_vss():
    caps = {("d0", "untied_substrate"): 0.1, ("d0", "vss"): 0.2, ("untied_substrate", "vss"): 5.0,
            ("d0", "topp"): 1.0}
    joined = dac_caps.grounded(caps)
    assert joined[("d0", "vss")] == pytest.approx(0.3)
    assert joined[("d0", "topp")] == pytest.approx(1.0)
    assert set(joined) == {("d0", "vss"), ("d0", "topp")}


def test_strip_agreement_names_the_worst_value_with_its_sign():
    drawn = dac_caps.couplings(f"{CASES}/dac_caps_good.spice", "kairn_cdac")
    script = dict(drawn)
    drawing = dict(drawn)
    # the script's ground term of d3 is 25% above its drawing's, and the plates' own coupling,
    # which the drawn cell's switch wiring adds to, is left out of the drawn comparison
    script[("d3", "vss")] = drawing[("d3", "vss")] * 1.25
    drawn = dict(drawn)
    drawn[("topn", "topp")] = 1.0
    script[("topn", "topp")] = drawing[("topn", "topp")] = 0.01
    found = dac_caps.strip_agreement(script, drawing, drawn)
    worst = max(found, key=lambda key: abs(found[key][0]))
    assert worst == ("d3 to vss", "drawing")
    assert found[worst][0] == pytest.approx(-20.0)
    assert ("topn to topp", "kairn_cdac") not in found
    assert found[("topp whole", "drawing")][0] == pytest.approx(0.0, abs=1e-9)


def test_a_drawing_that_does_not_extract_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(dac_caps, "DRAWING", tmp_path / "missing.toml")
    with pytest.raises(ValueError, match="signoff extract"):
        dac_caps.extract_drawing(tmp_path / "strips")
