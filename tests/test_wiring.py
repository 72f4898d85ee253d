"""blunc.wiring: each RF net's wiring capacitance and the named couplings, from C lines."""

from pathlib import Path

import pytest

from blunc import wiring

CASE = Path(__file__).parent / "cases" / "wiring_core.spice"


def test_a_net_sums_every_c_line_that_touches_it_and_a_coupling_both_directions():
    got = dict(wiring.figures(CASE.read_text()))
    assert got["wiring_d1_ff"] == pytest.approx(12.5)
    assert got["wiring_g3_ff"] == pytest.approx(63.5)
    assert got["wiring_d3_ff"] == pytest.approx(41.5)
    assert got["couple_d3_g3_ff"] == pytest.approx(1.5)
    assert got["couple_g3_s3_ff"] == pytest.approx(2.0)
    assert got["couple_d1_rfin_ff"] == pytest.approx(2.5)
    assert got["wiring_y_ff"] == 0  # a net with no C line reads zero only because it exists


def test_a_schematic_core_has_no_wiring_to_read():
    schematic = CASE.read_text().replace("C", "* C")
    with pytest.raises(wiring.WiringError, match="no C lines"):
        wiring.figures(schematic)


def test_a_net_that_the_core_lacks_fails():
    renamed = CASE.read_text().replace(" d3 ", " dthree ")
    with pytest.raises(wiring.WiringError, match="no net d3"):
        wiring.figures(renamed)


def test_a_value_that_does_not_parse_fails():
    with pytest.raises(wiring.WiringError, match="does not parse"):
        wiring.figures(CASE.read_text().replace("40f", "forty"))


def test_the_command_fails_without_a_netlist(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert wiring.main([]) == 1
    assert "no netlist" in capsys.readouterr().err
