"""The command benches' ngspice runs (forcel.benchrun): mismatch switched on in
their decks, the project's includes put in place, a deck's defaults set, and the
operating points' Newton iterations counted."""
import io

import pytest

from forcel import benchrun

HEADER = """* tt_1v80_27
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.option seed=1 
.temp 27
"""


def test_header_mismatch_on(tmp_path):
    h = tmp_path / "header.spice"
    h.write_text(HEADER)
    assert benchrun.header_text(h) == HEADER
    on = benchrun.header_text(h, 21)
    assert ".param MC_MM_SWITCH=1" in on and ".option seed=21" in on
    assert "MC_MM_SWITCH=0" not in on and ".param MC_PR_SWITCH=0" in on


def test_header_without_switch_fails(tmp_path):
    h = tmp_path / "header.spice"
    h.write_text(HEADER.replace(".param MC_MM_SWITCH=0\n", ""))
    with pytest.raises(benchrun.BenchError):
        benchrun.header_text(h, 3)


def _project(tmp_path, monkeypatch):
    root = tmp_path
    (root / "spice").mkdir()
    (root / "benches").mkdir()
    (root / "spice" / "forcel_bias.spice").write_text(".subckt forcel_bias A\n.ends\n")
    (root / "benches" / "part.sp").write_text("r1 a 0 1k\n.param trim=29\n")
    deck = root / "benches" / "deck.sp"
    deck.write_text("* title\n.param fx_a=0 fx_b=0\n.include spice/forcel_bias.spice\n"
                    ".include benches/part.sp\n.control\nop\n.endc\n.end\n")
    header = root / "header.spice"
    header.write_text(HEADER)
    netlist = root / "cells.spice"
    netlist.write_text(".subckt forcel_bias A\n.ends\n")
    monkeypatch.setattr(benchrun, "ROOT", root)
    return deck, {"header": header, "netlist": netlist}


def test_deck_drops_the_netlists_cells_and_sets_a_fixture(tmp_path, monkeypatch):
    deck, env = _project(tmp_path, monkeypatch)
    text = benchrun.write_deck(deck, tmp_path / "run", env, {"fx_b": 35e-6}).read_text()
    assert ".param fx_a=0 fx_b=3.5e-05" in text
    assert "r1 a 0 1k" in text
    assert text.count(".subckt forcel_bias") == 0 and f".include {env['netlist']}" in text
    with pytest.raises(benchrun.BenchError):
        benchrun.write_deck(deck, tmp_path / "run", env, {"fx_c": 1.0})


def test_deck_sets_an_included_default_and_adds_lines(tmp_path, monkeypatch):
    # the pole bench at another trim code: trim_lines.sp's own .param trim=29
    deck, env = _project(tmp_path, monkeypatch)
    text = benchrun.write_deck(deck, tmp_path / "run", env, {"trim": 63}, extra=["xeq node 0 cell"]).read_text()
    assert ".param trim=63" in text and "trim=29" not in text
    lines = text.splitlines()
    assert lines.index("xeq node 0 cell") == lines.index(".control") - 1


class _Pipe:
    """A stand-in ngspice: each command's answer, then the echo mark."""

    def __init__(self, totals):
        self.totals = list(totals)
        self.out = []
        self.stdin = self

    def write(self, text):
        c, mark = text.splitlines()
        if c == "rusage totiter":
            self.out.append(f"Total iterations = {self.totals.pop(0)}\n")
        self.out.append(mark.removeprefix("echo ") + "\n")

    def flush(self):
        pass

    @property
    def stdout(self):
        return self

    def readline(self):
        return self.out.pop(0) if self.out else ""


def _session(totals):
    s = benchrun.Session.__new__(benchrun.Session)
    s.n, s.log, s.p, s.op_iters, s._totiter = 0, io.StringIO(), _Pipe(totals), [], 0
    return s


def test_session_counts_each_operating_points_iterations():
    s = _session([43, 90, 131])
    for c in ("op", "ac lin 1 1meg 1meg", "ac dec 10 1meg 2meg"):
        s.analyse(c)
    assert s.op_iters == [43, 47, 41]
    assert benchrun.op_iterations_line({"a": s.op_iters, "b": [12]}) == "op_iterations_max = 47"


def test_session_without_new_iterations_fails():
    s = _session([43, 43])
    s.analyse("op")
    with pytest.raises(benchrun.BenchError):
        s.analyse("ac lin 1 1meg 1meg")


def test_no_counted_run_gives_no_figure():
    with pytest.raises(benchrun.BenchError):
        benchrun.op_iterations_line({"ac": []})


def test_the_benches_import_one_way():
    import ast
    for name in ("modelbench", "trimbench"):
        tree = ast.parse((benchrun.ROOT / "forcel" / f"{name}.py").read_text())
        mods = {n.module for n in ast.walk(tree) if isinstance(n, ast.ImportFrom)}
        names = {a.name for n in ast.walk(tree) if isinstance(n, ast.ImportFrom) for a in n.names}
        other = {"modelbench", "trimbench"} - {name}
        assert not other & (mods | names)
