"""Tests of make datasheet (forcel/datasheet.py) on small synthetic runs: the
tables come from whatever rows the run holds, a row with no figure reads 'not
measured', a missing or unreadable file is an error, and the run's commit is
named only where its recorded input hashes match."""
import hashlib
import json
import subprocess

import numpy as np
import pytest

from forcel import datasheet as ds
from forcel import post

LIMITS = """
[[corner]]
name = "tt_1v80_27"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_1v62_m40"
process = "ss"
vdd = 1.62
temp = -40

[[spec]]
name = "irr"
figure = "ac.irr_db"
min = 18
unit = "dB"
samples = 2
about = "image rejection at -fo"

[[spec]]
name = "agree"
figure = "model.irr_error_db"
min = -2
max = 2
unit = "dB"
about = "model minus transistors"
"""

CONFIG = """include = "signoff/forcel.limits.toml"

[[cell]]
name = "forcel_pole"
layout = "build/layout/forcel_pole.gds"

[[spec]]
name = "ratio"
figure = "ac.fo2_over_fo1"
min = 1.41
max = 1.45
corners = ["tt_1v80_27"]
about = "fo2/fo1 within 1%"
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| image rejection at -fo | at least 18 | 21.1 | dB | ss_1v62_m40 sample 2 | 21.1 | 21.9 | met |
| model minus transistors | at least -2, at most 2 |  | dB |  |  |  | not measured |
| fo2/fo1 within 1% | at least 1.41, at most 1.45 | 1.44 |  | tt_1v80_27 | 1.42 | 1.44 | met |
"""

VALUES = """row,where,value,unit,netlist
irr,tt_1v80_27 sample 1,21.9,dB,schematic
irr,tt_1v80_27 sample 1,21.5,dB,schematic
irr,tt_1v80_27 sample 2,21.7,dB,schematic
irr,ss_1v62_m40 sample 1,21.4,dB,schematic
irr,ss_1v62_m40 sample 2,21.1,dB,schematic
ratio,tt_1v80_27,1.42,,schematic
ratio,tt_1v80_27,1.44,,schematic
"""


def _git(root, *args):
    subprocess.run(["git", "-C", str(root), "-c", "user.name=t", "-c", "user.email=t@t", *args],
                   check=True, capture_output=True)


def _project(tmp_path, name="forcel"):
    """A tiny project: a git repository with a configuration, a deck, and one
    signoff run whose report records the deck's hash."""
    root = tmp_path
    (root / "signoff").mkdir()
    (root / "signoff" / "forcel.limits.toml").write_text(LIMITS)
    (root / "signoff" / f"{name}.toml").write_text(CONFIG)
    (root / "benches").mkdir()
    deck = root / "benches" / "ac.sp"
    deck.write_text("* ac\n")
    _git(root, "init", "-q")
    _git(root, "add", ".")
    _git(root, "commit", "-q", "-m", "first")
    run = root / "build" / "signoff" / name
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "table.md").write_text(TABLE)
    (run / "spec" / "values.csv").write_text(VALUES)
    report = {"name": name, "verdict": "OPEN", "figures": {"spec.irr": 21.1},
              "checks": {"spec": {"status": "open", "items": [], "notes": [
                  "forcel_gm, forcel_bias: simulated from the SPICE netlist, with no layout extracted"]}},
              "inputs": {"benches/ac.sp": hashlib.sha256(deck.read_bytes()).hexdigest()}}
    (run / "report.json").write_text(json.dumps(report))
    return root, run


def test_table_rows_are_read_by_their_header(tmp_path):
    p = tmp_path / "table.md"
    p.write_text(TABLE)
    rows = ds.read_table(p)
    assert [r["Worst"] for r in rows] == ["21.1", "", "1.44"]
    assert rows[1]["Status"] == "not measured"


def test_an_unparsed_table_line_is_an_error(tmp_path):
    p = tmp_path / "table.md"
    p.write_text(TABLE + "this is no table line\n")
    with pytest.raises(ds.DatasheetError, match="not a table line"):
        ds.read_table(p)


def test_a_missing_file_is_an_error(tmp_path):
    with pytest.raises(ds.DatasheetError, match="values.csv is missing"):
        ds.read_values(tmp_path / "values.csv")


def test_a_value_that_is_no_number_is_an_error(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text("row,where,value,unit,netlist\nirr,tt_1v80_27,nan-ish,dB,schematic\n")
    with pytest.raises(ds.DatasheetError, match="not a number"):
        ds.read_values(p)


def test_limits_and_the_worst_value():
    assert ds.parse_limit("at least 18") == (18.0, None)
    assert ds.parse_limit("at least -12, at most 12") == (-12.0, 12.0)
    with pytest.raises(ds.DatasheetError):
        ds.parse_limit("about 5")
    vals = [ds.Value("d", "tt", t, float(t), "%", "schematic") for t in ("-5.2", "2.7", "4.0")]
    assert ds.worst(vals, -12, 12).text == "-5.2"
    assert ds.worst(vals, None, 3).text == "4.0"


def test_tables_follow_the_rows_the_run_holds(tmp_path):
    root, run_dir = _project(tmp_path)
    run = ds.read_run(run_dir, root)
    assert [r.name for r in run.rows] == ["irr", "agree", "ratio"]
    irr, agree, ratio = run.rows
    assert irr.locked and agree.locked and not ratio.locked
    # the worst at each corner, with the count of values there
    assert ds.corner_cell(irr, "tt_1v80_27") == "21.5 (3)"
    assert ds.corner_cell(irr, "ss_1v62_m40") == "21.1 (2)"
    # a row with no figure is not measured, not an error
    assert ds.corner_cell(agree, "tt_1v80_27") == "not measured"
    assert ds.typical_cell(agree, "tt_1v80_27") == "not measured"
    # a row judged at fewer corners says so
    assert ds.corner_cell(ratio, "ss_1v62_m40") == "not judged here"
    assert ds.typical_cell(ratio, "tt_1v80_27") == "1.42 to 1.44"
    text = "\n".join(ds.results_table(run, run.rows))
    assert "not measured" in text and "`ratio`" in text
    # the mismatch table: samples (runs) and values apart
    st = "\n".join(ds.sample_table(run, irr))
    assert "| tt_1v80_27 | 2 | 3 | 21.5 | 21.7 | 21.5 | 21.9 |" in st
    # a new row in table.md and values.csv comes through with no change here
    assert "`ratio` (own)" in ds.readme_table(run, run)


def test_the_extracted_cells_are_the_drawn_ones_signoff_did_not_name(tmp_path):
    root, run_dir = _project(tmp_path)
    extracted, notes = ds.extracted_cells(ds.read_run(run_dir, root))
    assert extracted == ["forcel_pole"]
    assert len(notes) == 1


def test_a_table_row_the_configuration_lacks_is_an_error(tmp_path):
    root, run_dir = _project(tmp_path)
    (run_dir / "spec" / "table.md").write_text(
        TABLE + "| a row of another configuration | at most 1 | 0.5 |  | tt_1v80_27 | 0.5 | 0.5 | met |\n")
    with pytest.raises(ds.DatasheetError, match="is no row of"):
        ds.read_run(run_dir, root)


def test_a_value_of_a_row_table_md_lacks_is_an_error(tmp_path):
    root, run_dir = _project(tmp_path)
    (run_dir / "spec" / "values.csv").write_text(VALUES + "other,tt_1v80_27,1,,schematic\n")
    with pytest.raises(ds.DatasheetError, match="does not list"):
        ds.read_run(run_dir, root)


def test_the_commit_is_named_only_where_the_hashes_match(tmp_path):
    root, run_dir = _project(tmp_path)
    first = subprocess.run(["git", "-C", str(root), "rev-parse", "--short=7", "HEAD"],
                           capture_output=True, text=True, check=True).stdout.strip()
    run = ds.read_run(run_dir, root)
    assert run.commit == f"inputs of commit {first}, as at HEAD"
    # a commit that leaves the inputs alone does not move the run's commit
    (root / "README.md").write_text("words\n")
    _git(root, "add", "README.md")
    _git(root, "commit", "-q", "-m", "docs")
    assert ds.read_run(run_dir, root).commit == f"inputs of commit {first}, as at HEAD"
    # a later commit changes the deck: HEAD's files no longer match, and the
    # datasheet says which input differs
    (root / "benches" / "ac.sp").write_text("* ac, changed\n")
    _git(root, "commit", "-q", "-am", "second")
    run = ds.read_run(run_dir, root)
    assert run.commit == f"inputs of commit {first}; HEAD's files differ in 1"
    assert "differs: `benches/ac.sp`" in run.provenance
    # a hash that no commit holds names no commit
    rep = json.loads((run_dir / "report.json").read_text())
    rep["inputs"]["benches/ac.sp"] = "0" * 64
    (run_dir / "report.json").write_text(json.dumps(rep))
    run = ds.read_run(run_dir, root)
    assert run.commit.startswith("inputs of no commit found")


def test_a_missing_run_fails_with_its_name(tmp_path, monkeypatch, capsys):
    root, _ = _project(tmp_path)
    monkeypatch.chdir(root)
    assert ds.main(["datasheet", "--runs", "build/signoff"]) == 1
    assert "build/signoff/forcel_pole" in capsys.readouterr().err


def test_a_missing_raw_file_is_an_error(tmp_path):
    root, run_dir = _project(tmp_path)
    run = ds.read_run(run_dir, root)
    d = run_dir / "spec" / "ac" / "tt_1v80_27"
    d.mkdir(parents=True)
    with pytest.raises(ds.DatasheetError, match="ac_m1_a.raw is missing"):
        ds.mode_responses(run, "tt_1v80_27")
    with pytest.raises(ds.DatasheetError, match="no ac run at ss_1v62_m40"):
        ds.mode_responses(run, "ss_1v62_m40")


def test_the_readme_table_goes_between_its_markers(tmp_path):
    p = tmp_path / "README.md"
    p.write_text(f"# x\n\n{ds.README_BEGIN}\nold\n{ds.README_END}\n\nafter\n")
    ds.write_readme(p, f"{ds.README_BEGIN}\nnew\n{ds.README_END}")
    assert p.read_text() == f"# x\n\n{ds.README_BEGIN}\nnew\n{ds.README_END}\n\nafter\n"
    p.write_text("# no markers\n")
    with pytest.raises(ds.DatasheetError, match="marker"):
        ds.write_readme(p, "table")


def test_the_thd_spectrum_is_the_one_thd_dbc_takes():
    f0 = 1.75e6
    t = np.linspace(0, 10 / f0, 20001)
    v = np.sin(2 * np.pi * f0 * t) + 0.01 * np.sin(3 * 2 * np.pi * f0 * t)
    freq, db = ds.thd_spectrum(t, v, f0)
    k = post.THD_PERIODS
    assert freq[k] == pytest.approx(f0)
    assert db[3 * k] == pytest.approx(-40.0, abs=0.05)
    assert db[3 * k] == pytest.approx(post.thd_dbc(t, v, f0), abs=0.01)


def _model_figures(corner):
    m = {"fo_mhz": 1.70, "fc_mhz": 1.45, "irr_db": 21.7}
    t = {"fo_mhz": 1.69, "fc_mhz": 1.44, "irr_db": 21.6}
    return {"corner": corner, "modes": {k: {"model": m, "transistors": t} for k in ("1", "2", "3")},
            "fixtures": {"none": {"model": 21.7, "transistors": 21.6},
                         "cap": {"about": "a capacitor", "model": 18.5, "transistors": 18.4}},
            "noise_uvrms": {"model": 137.0, "transistors": 136.0},
            "yield": {"draws": 1000, "share": 1.0, "q001_db": 21.5, "model_sigma_db": 0.036,
                      "transistor_sigma_db": 0.05},
            "thd_dbc": {"model": -68.0, "transistors": -68.1}, "im3_dbc": {"model": -47.0}}


def test_the_model_section_reads_each_corners_summary(tmp_path):
    root, run_dir = _project(tmp_path)
    run = ds.read_run(run_dir, root)
    for c in ("tt_1v80_27", "ss_1v62_m40"):
        d = run_dir / "spec" / "model" / c
        d.mkdir(parents=True)
        (d / "model_figures.json").write_text(json.dumps(_model_figures(c)))
    text = "\n".join(ds.model_section(run))
    assert "| mode 1: fo (MHz) | 1.7000 / 1.6900 | 1.7000 / 1.6900 |" in text
    assert "a capacitor" in text and "-47.00 / not run" in text
    (run_dir / "spec" / "model" / "ss_1v62_m40" / "model_figures.json").unlink()
    with pytest.raises(ds.DatasheetError, match="model_figures.json"):
        ds.model_section(run)
