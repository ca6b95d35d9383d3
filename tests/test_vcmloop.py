"""The VCM loop bench's break and loop-gain arithmetic."""
import numpy as np
import pytest

from forcel import vcmloop
from forcel.benchrun import BenchError

CELL = """* a netlist
.subckt forcel_gm A B
XXA A B VSS VSS nfet w=1 l=1
.ends forcel_gm
.subckt forcel_bias VBN VBC VBP VCM VDD VSS
XMPA VCM PG VDD VDD pfet w=35 l=6
XXA  VCM GA VSS VSS nfet w=8 l=8
XRA1 VCM GA VSS res w=0.35 l=420
.ends forcel_bias
"""


def test_only_xas_gate_moves_and_the_sources_close_the_wire():
    out = vcmloop.open_vcm_loop(CELL)
    bias = out[out.index(".subckt forcel_bias"):]
    assert "XXA VCM GAX VSS VSS nfet w=8 l=8" in bias
    assert "XRA1 VCM GA VSS" in bias
    assert bias.index("VZ GA GAX dc 0 ac 0") < bias.index(".ends forcel_bias")
    assert "IZ VSS GA dc 0 ac 0" in bias
    # the other cell is untouched
    assert out[:out.index(".subckt forcel_bias")] == CELL[:CELL.index(".subckt forcel_bias")]


def test_a_bias_without_its_xa_on_ga_is_an_error():
    with pytest.raises(BenchError, match="no single XXA"):
        vcmloop.open_vcm_loop(CELL.replace("XXA  VCM GA", "XXA  VCM GB"))
    with pytest.raises(BenchError, match="no forcel_bias"):
        vcmloop.open_vcm_loop(CELL.replace("forcel_bias", "forcel_other"))


def _two_pole(f, a0, p1, p2):
    s = 1j * f
    return a0 / ((1 + s / p1) * (1 + s / p2))


def test_tians_two_injections_give_back_a_known_loop_gain():
    # a gate on the break: T = -V(GA)/V(GAX), and no injected current
    # reaches the gate through VZ
    f = np.logspace(3, 9, 601)
    t = _two_pole(f, 100.0, 1e5, 1e6)
    v_gax = np.ones_like(t)
    v_ga = -t
    i_vz = np.full_like(t, 1e-15)
    got = vcmloop.loop_gain(v_ga, v_gax, i_vz)
    assert np.allclose(got, t)


def test_the_margin_of_a_two_pole_loop():
    f = np.logspace(3, 9, 1201)
    m = vcmloop.margins(f, _two_pole(f, 100.0, 1e5, 1e6))
    # |T| = 1 where (f/p1)(f/p2) is about 100 less the corrections: solve exactly
    fx = m["ugf_mhz"] * 1e6
    assert abs(abs(_two_pole(fx, 100.0, 1e5, 1e6)) - 1) < 0.01
    want = 180 - np.degrees(np.arctan(fx / 1e5) + np.arctan(fx / 1e6))
    assert m["phase_margin_deg"] == pytest.approx(want, abs=0.2)
    assert m["dc_db"] == pytest.approx(40, abs=0.01)


def test_a_loop_that_never_reaches_unity_or_starts_negative_gives_no_margin():
    f = np.logspace(3, 9, 601)
    with pytest.raises(BenchError, match="never crosses"):
        vcmloop.margins(f, _two_pole(f, 0.5, 1e5, 1e6))
    with pytest.raises(BenchError, match="not positive"):
        vcmloop.margins(f, -_two_pole(f, 100.0, 1e5, 1e6))
