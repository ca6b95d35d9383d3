"""The model bench's own plumbing (forcel.modelbench): mismatch switched on in its
decks, the project's includes put in place, which pole the netlist holds, the
model's node capacitance read as the nodecap bench reads the filter's, and the
top's node elements read from the netlist."""
import numpy as np
import pytest

from forcel import model, modelbench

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


def test_node_cap_check_reads_what_was_added():
    p = model.ideal_params()
    add = (50e-15, 500e-15, 130e-15)
    measured = {m: modelbench.model_node_caps(model.Params(**{**p.__dict__, "c_fixed": add}), m)
                for m in (1, 2, 3)}
    worst, gap = modelbench.node_cap_check(p, measured)
    assert np.allclose(gap, add, rtol=1e-9, atol=1e-20)
    assert worst > 1e-3
    worst, gap = modelbench.node_cap_check(model.Params(**{**p.__dict__, "c_fixed": add}), measured)
    assert worst < 1e-9 and np.allclose(gap, 0, atol=1e-20)


# a top with the filter's node elements: cells, CMFBs, trims on nodes 2 and 3, wire loads
TOP = """* top
.subckt forcel INIP ININ INQP INQN OUTIP OUTIN OUTQP OUTQN VCM VDD VSS
XP1 INIP ININ INQP INQN I1P I1N Q1P Q1N CFI1 CFQ1 VDD VSS forcel_pole
XT3I OUTIN OUTIP OUTIP OUTIN VBN VBC VBP CFI3 VDD VSS forcel_gm
XC1I I1P I1N VCM CFI1 VBN VDD VSS forcel_cmfb
XC1Q Q1P Q1N VCM CFQ1 VBN VDD VSS forcel_cmfb
XC2I I2P I2N VCM CFI2 VBN VDD VSS forcel_cmfb
XC2Q Q2P Q2N VCM CFQ2 VBN VDD VSS forcel_cmfb
XC3I OUTIP OUTIN VCM CFI3 VBN VDD VSS forcel_cmfb
XC3Q OUTQP OUTQN VCM CFQ3 VBN
+ VDD VSS forcel_cmfb
XTR2IP I2P VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XTR2IN I2N VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XTR2QP Q2P VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XTR2QN Q2N VSS sky130_fd_pr__cap_mim_m3_1 w = 16 l = 16
XTR3IP OUTIP VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=3
XTR3IN OUTIN VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=3
XTR3QP OUTQP VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=3
XTR3QN OUTQN VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=3 $ node 3
"""
TOP += "".join(f"CW{k}{s} {n} VSS {v}\n" for k, v, names in (
    (1, "30f", ("I1P", "I1N", "Q1P", "Q1N")), (2, "0.03p", ("I2P", "I2N", "Q2P", "Q2N")),
    (3, "16e-15", ("OUTIP", "OUTIN", "OUTQP", "OUTQN"))) for s, n in zip(("IP", "IN", "QP", "QN"), names))
TOP += ".ends forcel\n"
MIM = "sky130_fd_pr__cap_mim_m3_1"
MIM_C = {modelbench.Equaliser(MIM, ("NODE", "VSS"), (("l", "16"), ("w", "16"))): 520e-15,
         modelbench.Equaliser(MIM, ("NODE", "VSS"), (("l", "3"), ("w", "2"))): 13e-15}


def test_top_loads_sum_each_node():
    loads = modelbench.top_loads(TOP)
    assert set(loads.kinds()) == set(MIM_C)
    assert all(v == 1 for v in loads.cmfb.values())
    assert np.allclose(loads.per_node(MIM_C), (30e-15, 550e-15, 29e-15), rtol=1e-12)
    assert np.allclose(loads.per_node({k: 0.0 for k in MIM_C}), (30e-15, 30e-15, 16e-15), rtol=1e-12)


# node 2's equaliser as a cell of MOS capacitance, one instance a side
EQ_TOP = "\n".join(ln for ln in TOP.splitlines() if not ln.startswith("XTR2")).replace(
    ".ends forcel", "".join(f"XEQ2{s} {n} VDD VSS forcel_eq\n" for s, n in
                            zip(("IP", "IN", "QP", "QN"), ("I2P", "I2N", "Q2P", "Q2N"))) + ".ends forcel")


def test_an_equaliser_cell_reads_as_one_kind():
    loads = modelbench.top_loads(EQ_TOP)
    eq = modelbench.Equaliser("forcel_eq", ("NODE", "VDD", "VSS"), ())
    assert eq in loads.kinds() and len(loads.kinds()) == 2
    assert eq.line() == "xeq node vdd 0 forcel_eq"
    c = {eq: 480e-15, **{k: v for k, v in MIM_C.items() if ("w", "2") in k.params}}
    assert np.allclose(loads.per_node(c), (30e-15, 510e-15, 29e-15), rtol=1e-12)


def test_an_equaliser_cell_gets_its_file_unless_the_netlist_holds_it(tmp_path):
    eq = modelbench.Equaliser("forcel_bias", ("NODE", "VSS"), ())
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt forcel_gm A\n.ends\n")
    assert modelbench.equaliser_extra(eq, netlist)[0] == f".include {modelbench.ROOT / 'spice/forcel_bias.spice'}"
    netlist.write_text(".subckt forcel_bias A\n.ends\n")
    assert modelbench.equaliser_extra(eq, netlist) == ["xeq node 0 forcel_bias"]
    kit = modelbench.Equaliser(MIM, ("NODE", "VSS"), (("l", "3"), ("w", "2")))
    assert modelbench.equaliser_extra(kit, netlist) == [f"xeq node 0 {MIM} l=3 w=2"]
    with pytest.raises(modelbench.BenchError):
        modelbench.equaliser_extra(modelbench.Equaliser("forcel_none", ("NODE", "VSS"), ()), netlist)


@pytest.mark.parametrize("drop", ["CW2QN Q2N", "XTR3IN OUTIN", "XC1Q Q1P", ".ends forcel"])
def test_top_loads_missing_element_fails(drop):
    text = "\n".join(ln for ln in TOP.splitlines() if not ln.startswith(drop))
    with pytest.raises(modelbench.BenchError):
        modelbench.top_loads(text)


@pytest.mark.parametrize("extra", ["RX I1P VSS 1meg", "CX I1P I2P 5f",
                                   "XM3 OUTQP I2P sky130_fd_pr__cap_mim_m3_1 w=2 l=3",
                                   "XQ I2P CFI2 forcel_eq"])
def test_top_loads_unplaceable_element_fails(extra):
    with pytest.raises(modelbench.BenchError):
        modelbench.top_loads(TOP.replace(".ends forcel", extra + "\n.ends forcel"))


def test_top_loads_unequal_sides_fail():
    loads = modelbench.top_loads(TOP.replace("CW1IP I1P VSS 30f", "CW1IP I1P VSS 31f"))
    with pytest.raises(modelbench.BenchError):
        loads.per_node(MIM_C)


def test_the_projects_top_and_harness_read():
    loads = modelbench.top_loads((modelbench.ROOT / "spice/forcel.spice").read_text())
    assert len(loads.kinds()) >= 1
    stage = modelbench.next_stage((modelbench.BENCHES / "harness.sp").read_text())
    assert stage["gm_inputs"] == 1 and stage["c"] > 0


def test_next_stage_reads_the_harness():
    text = ("xf a b c d outip outin outqp outqn s1 s2 vcm vdd 0 forcel\n"
            "xnsi outip outin o o vbn vbc vbp vdd vdd 0 forcel_gm\n"
            "xnsq outqp outqn o o vbn vbc vbp vdd vdd 0 forcel_gm\n"
            + "".join(f"c{n} {n} 0 50f\n" for n in ("outip", "outin", "outqp", "outqn")))
    assert modelbench.next_stage(text) == {"gm_inputs": 1, "c": pytest.approx(50e-15)}
    with pytest.raises(modelbench.BenchError):
        modelbench.next_stage(text.replace("coutqn outqn 0 50f\n", ""))
    with pytest.raises(modelbench.BenchError):
        modelbench.next_stage(text + "rx outip 0 1k\n")
