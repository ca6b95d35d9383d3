"""make sim says which netlist its figures ran on, and takes a trim code."""
import os
from pathlib import Path

from forcel import simreport

ROOT = Path(__file__).resolve().parents[1]


def _values(tmp_path, kind):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(f"row,where,value,unit,netlist\nirr,tt,21.6,dB,{kind}\n")


def test_the_drawn_pole_reads_as_extracted(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    _values(tmp_path, "schematic")
    said = simreport.netlists(tmp_path, "Not a sign-off. Schematic of forcel_gm, forcel_bias; runs in x\n")
    assert said.startswith("schematic (values.csv)")
    assert said.endswith("extracted (C-only, from the layout): forcel_pole")


def test_a_pole_on_its_schematic_is_not_called_extracted(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    _values(tmp_path, "schematic")
    said = simreport.netlists(tmp_path, "Not a sign-off. Schematic of forcel_gm, forcel_pole; runs in x\n")
    assert "extracted" not in said


def test_no_signoff_line_says_so(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    _values(tmp_path, "layout")
    assert simreport.netlists(tmp_path, "") == "layout (values.csv); signoff named no netlists"


def test_a_trim_code_out_of_range_is_refused(monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert simreport.main(["simreport", "1", "tt_1v80_27", "build/sim", "64"]) == 2
    assert "TRIM must be a code from 0 to 63" in capsys.readouterr().err
