import math
import re

import pytest

from ringclock import bench


@pytest.fixture(autouse=True)
def signoff_run(monkeypatch):
    for name in ("SIGNOFF_VDD", "SIGNOFF_VDD33", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_HEADER", "/signoff/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/signoff/cells.spice")


def driver_levels(deck):
    return [float(level) for level in re.findall(r"(?m)^vt\d tsrc\d 0 (\S+)$", deck)]


def test_corner_supply_by_default():
    deck = bench.point_deck(0b010110, 1.5)
    assert ".param vdd" not in deck
    assert "supply" not in deck.splitlines()[0]
    assert driver_levels(deck) == [0, 1.2, 1.2, 0, 1.2, 0]


def test_moved_supply_follows_the_header():
    deck = bench.point_deck(0b010110, 1.5, vdd=1.14)
    header = deck.index('.include "/signoff/cells.spice"')
    moved = [match.start() for match in re.finditer(r"(?m)^\.param vdd=(\S+)$", deck)]
    assert len(moved) == 1 and moved[0] > header
    assert re.search(r"(?m)^\.param vdd=1\.14$", deck)
    assert driver_levels(deck) == [0, 1.14, 1.14, 0, 1.14, 0]
    assert "vsup33 vdd33 0 {vdd33}" in deck and "vbench vbench 0 {vdd33}" in deck


@pytest.mark.parametrize("vdd", [0, -1.2, 3.3, math.nan, "1.2"])
def test_bad_supply_fails(vdd):
    with pytest.raises(ValueError):
        bench.point_deck(14, 1.5, vdd=vdd)


def test_moved_control_supply_follows_the_header():
    deck = bench.point_deck(0b010110, 1.5, vdd33=3.15)
    header = deck.index('.include "/signoff/cells.spice"')
    moved = [match.start() for match in re.finditer(r"(?m)^\.param vdd33=(\S+)$", deck)]
    assert len(moved) == 1 and moved[0] > header
    assert re.search(r"(?m)^\.param vdd33=3\.15$", deck)
    assert not re.search(r"(?m)^\.param vdd=", deck)

    # the bench bias's reference branch moves with the domain, and the trim drivers stay on the core supply
    assert "vsup33 vdd33 0 {vdd33}" in deck and "vbench vbench 0 {vdd33}" in deck
    assert driver_levels(deck) == [0, 1.2, 1.2, 0, 1.2, 0]


def test_both_supplies_moved():
    deck = bench.point_deck(0b000001, 1.5, vdd=1.26, vdd33=3.45)
    assert re.search(r"(?m)^\.param vdd=1\.26$", deck) and re.search(r"(?m)^\.param vdd33=3\.45$", deck)
    assert driver_levels(deck) == [1.26, 0, 0, 0, 0, 0]
    assert deck.splitlines()[0] == "* ringclock at code 1, 1.5 V control, core supply 1.26 V, control supply 3.45 V"


@pytest.mark.parametrize("vdd33", [0, -3.3, 1.2, 5.0, math.nan, "3.3"])
def test_bad_control_supply_fails(vdd33):
    with pytest.raises(ValueError):
        bench.point_deck(14, 1.5, vdd33=vdd33)
