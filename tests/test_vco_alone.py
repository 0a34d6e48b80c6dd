import importlib

from tick import ring

vco_alone = importlib.import_module("benches.vco_alone")


class Corner:
    name = "tt_1v20_25c"
    vdd = 1.2

    def includes(self):
        return {"header": "header.spice", "netlist": "cells.spice", "stdcells": "stdcells.spice"}


def test_deck_holds_the_fixture():
    deck = ring._fill(vco_alone.TEMPLATE, Corner(), enable_at="3e-10", edge="8e-11", nodesets="", analyses="op",
                      **vco_alone.fixture())
    assert "spice/bias.spice" in deck
    assert "spice/lane.spice" in deck
    assert "tap_loads.sp" in deck
    assert f"cnring nring 0 {vco_alone.fixture()['cnring']}\n" in deck
    assert "xbias vdd_bias 0 pd nring ncp pcp vmid bias" in deck
