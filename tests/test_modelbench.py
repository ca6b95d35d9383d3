"""The model bench's own plumbing (forcel.modelbench): mismatch switched on in its
decks, the project's includes put in place, which pole the netlist holds, and the
model's node capacitance read as the nodecap bench reads the filter's."""
import numpy as np
import pytest

from forcel import model, modelbench

HEADER = """* tt_1v80_27
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.option seed=1 
.temp 27
"""


def test_header_mismatch_on(tmp_path):
    h = tmp_path / "header.spice"
    h.write_text(HEADER)
    assert modelbench.header_text(h) == HEADER
    on = modelbench.header_text(h, 21)
    assert ".param MC_MM_SWITCH=1" in on and ".option seed=21" in on
    assert "MC_MM_SWITCH=0" not in on and ".param MC_PR_SWITCH=0" in on


def test_header_without_switch_fails(tmp_path):
    h = tmp_path / "header.spice"
    h.write_text(HEADER.replace(".param MC_MM_SWITCH=0\n", ""))
    with pytest.raises(modelbench.BenchError):
        modelbench.header_text(h, 3)


def test_pole_kind(tmp_path):
    sch = tmp_path / "sch.spice"
    sch.write_text(".subckt forcel_pole A B\nXGI A B forcel_gm\n.ends\n")
    ext = tmp_path / "ext.spice"
    ext.write_text(".subckt forcel_pole A B\nX0 A B A B sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")
    assert modelbench.pole_netlist_kind(sch) == "schematic"
    assert modelbench.pole_netlist_kind(ext) == "extracted (flat)"
    none = tmp_path / "none.spice"
    none.write_text(".subckt forcel_gm A B\n.ends\n")
    with pytest.raises(modelbench.BenchError):
        modelbench.pole_netlist_kind(none)


def test_model_node_caps_of_the_ideal_design():
    # the ideal design: a pole's bank a side is twice the differential total, node 2
    # holds two poles; nothing else is on a node
    p = model.ideal_params()
    for m in (1, 2, 3):
        c = modelbench.model_node_caps(p, m)
        side = 2 * model.C_POLE_DIFF[m]
        assert np.allclose(c, [side, side, 2 * side, 2 * side, side, side], rtol=1e-9)


def test_fit_fixed_returns_what_was_added():
    p = model.ideal_params()
    add = (50e-15, 500e-15, 130e-15)
    measured = {m: modelbench.model_node_caps(model.Params(**{**p.__dict__, "c_fixed": add}), m)
                for m in (1, 2, 3)}
    fixed, worst = modelbench.fit_fixed(p, measured)
    assert np.allclose(fixed, add, rtol=1e-9, atol=1e-20)
    assert worst < 1e-9


def test_deck_drops_the_netlists_cells_and_sets_a_fixture(tmp_path, monkeypatch):
    root = tmp_path
    (root / "spice").mkdir()
    (root / "benches").mkdir()
    (root / "spice" / "forcel_bias.spice").write_text(".subckt forcel_bias A\n.ends\n")
    (root / "benches" / "part.sp").write_text("r1 a 0 1k\n")
    deck = root / "benches" / "deck.sp"
    deck.write_text("* title\n.param fx_a=0 fx_b=0\n.include spice/forcel_bias.spice\n"
                    ".include benches/part.sp\n.end\n")
    header = root / "header.spice"
    header.write_text(HEADER)
    netlist = root / "cells.spice"
    netlist.write_text(".subckt forcel_bias A\n.ends\n")
    monkeypatch.setattr(modelbench, "ROOT", root)
    env = {"header": header, "netlist": netlist}
    text = modelbench.write_deck(deck, root / "run", env, {"fx_b": 35e-6}).read_text()
    assert ".param fx_a=0 fx_b=3.5e-05" in text
    assert "r1 a 0 1k" in text
    assert text.count(".subckt forcel_bias") == 0 and f".include {netlist}" in text
    with pytest.raises(modelbench.BenchError):
        modelbench.write_deck(deck, root / "run", env, {"fx_c": 1.0})
