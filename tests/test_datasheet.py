"""Tests of make datasheet (forcel/datasheet.py) on small synthetic runs: the
tables come from whatever rows the run holds, a row with no figure reads 'not
measured', a missing or unreadable file is an error, and the run's commit is
named only where its recorded input hashes match."""
import hashlib
import json
import re
import subprocess
import tomllib
from pathlib import Path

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


# ---- electrical characteristics and the trim, on a run with the rows they read

CORNERS = (("tt_1v80_27", "tt", 1.8, 27), ("ss_1v62_m40", "ss", 1.62, -40), ("ff_1v98_125", "ff", 1.98, 125))
GRID = {"temp": [-40, 27, 125], "vdd": [1.62, 1.98]}


def _grid_where(k):
    return [f"{k} temp={t} vdd={v}" for v in GRID["vdd"] for t in GRID["temp"]]


# name, figure, min, max, unit, extra, {corner: [(where, value)]}
EC_ROWS = [
    ("image_rejection", "ac.irr_db", 18, None, "dB", {"samples": 2},
     {k: [(f"{k} sample {s}", 21.5 + 0.1 * i + 0.05 * s + 0.01 * m) for s in (1, 2) for m in (1, 2, 3)]
      for i, (k, *_) in enumerate(CORNERS)}),
    ("fo_ratio_mode2", "ac.fo2_over_fo1", 1.386, 1.472, "", {},
     {k: [(k, 1.425 + 0.002 * i)] for i, (k, *_) in enumerate(CORNERS)}),
    ("fo_ratio_mode3", "ac.fo3_over_fo1", 2.771, 2.943, "", {},
     {k: [(k, 2.86 - 0.02 * i)] for i, (k, *_) in enumerate(CORNERS)}),
    ("fo_drift", "drift.fo_drift_pct", -12, 12, "%", {"at": GRID},
     {k: [(w, -5.0 + j) for j, w in enumerate(_grid_where(k))] for k, *_ in CORNERS}),
    ("thd", "thd.thd_dbc", None, -34, "dBc", {},
     {k: [(k, -68.0 - i), (k, -68.5 - i)] for i, (k, *_) in enumerate(CORNERS)}),
    ("noise", "noise.vn_in_uvrms", None, 200, "uVrms", {},
     {k: [(k, 136.6 + 10 * i)] for i, (k, *_) in enumerate(CORNERS)}),
    ("supply_current", "current.idd_ma", None, 2.0, "mA", {"corners": ["tt_1v80_27"]},
     {"tt_1v80_27": [("tt_1v80_27", 1.4217)]}),
    ("current_mode_match", "current.idd_mode_delta_pct", None, 2, "%", {},
     {k: [(k, 0.001 * i)] for i, (k, *_) in enumerate(CORNERS)}),
    ("fo_ratio_mode2_grid", "ac.fo2_over_fo1", 1.4143, 1.4429, "", {"at": GRID, "own": True},
     {k: [(w, 1.4286 + 0.001 * (j - 2)) for j, w in enumerate(_grid_where(k))] for k, *_ in CORNERS}),
]

EC_NETLIST = """* forcel: the top
.subckt forcel INIP ININ INQP INQN OUTIP OUTIN OUTQP OUTQN S1 S2
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VCM VDD VSS
.ends forcel
"""


def _toml_value(v):
    return json.dumps(v) if not isinstance(v, dict) else \
        "{" + ", ".join(f"{k} = {json.dumps(x)}" for k, x in v.items()) + "}"


def _limit(lo, hi):
    return ", ".join(p for p in (f"at least {lo:g}" if lo is not None else "",
                                 f"at most {hi:g}" if hi is not None else "") if p)


def _trim_figures(corner, shift):
    """A trim bench's figures at one corner: fo falls 1.1% a code, the process
    moves it by shift, and the table takes a code off every 30 C."""
    from forcel import trim
    curve = {m: {c: trim.FO_HZ[m] / 1e6 * (1 + shift) * (1 - 0.011 * (c - trim.UNTRIMMED)) for c in trim.CODES}
             for m in trim.MODES}
    codes = {m: min(trim.CODES, key=lambda c: abs(curve[m][c] * 1e6 / trim.FO_HZ[m] - 1)) for m in trim.MODES}
    fo = {m: curve[m][codes[m]] for m in trim.MODES}
    sweeps = {"table": {}, "plain": {}}
    for m in trim.MODES:
        for v in (1.62, 1.98):
            for t in range(-40, 126, 15):
                sweeps["table"][f"{m} {v} {t}"] = [trim.with_offset(codes[m], m, t), 0.01 * m + 0.002 * t]
            for t in (-40, 27, 125):
                sweeps["plain"][f"{m} {v} {t}"] = [codes[m], -0.04 * (t - 27) - 0.1 * m]
    return {"corner": corner, "codes": {str(m): c for m, c in codes.items()},
            "fo_mhz": {str(m): f for m, f in fo.items()},
            "curve_mhz": {str(m): {str(c): f for c, f in curve[m].items()} for m in trim.MODES},
            "ratio2": fo[2] / fo[1], "ratio3": fo[3] / fo[1],
            "irr_db": {str(m): 21.7 for m in trim.MODES},
            "node_match_pct": {str(m): 0.1 * m for m in trim.MODES}, "sweeps": sweeps}


def _ec_project(tmp_path):
    """A project whose run holds every row the electrical characteristics read,
    and the trim bench's figures at each corner."""
    root = tmp_path
    (root / "signoff").mkdir()
    lim = []
    for name, _, proc, vdd, temp in [(c[0], None, c[1], c[2], c[3]) for c in CORNERS]:
        lim.append(f'[[corner]]\nname = "{name}"\nprocess = "{proc}"\nvdd = {vdd}\ntemp = {temp}\n')
    own = []
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    values = ["row,where,value,unit,netlist"]
    for name, figure, lo, hi, unit, extra, vals in EC_ROWS:
        about = f"about {name}"
        spec = [f'[[spec]]\nname = "{name}"\nfigure = "{figure}"']
        spec += [f"{k} = {x}" for k, x in (("min", lo), ("max", hi)) if x is not None]
        spec += [f'unit = "{unit}"', f'about = "{about}"']
        spec += [f"{k} = {_toml_value(v)}" for k, v in extra.items() if k != "own"]
        (own if extra.get("own") else lim).append("\n".join(spec) + "\n")
        allv = [(w, x) for pts in vals.values() for w, x in pts]
        w = min(allv, key=lambda p: min([p[1] - lo] if lo is not None else [] + ([hi - p[1]] if hi is not None else [])))
        table.append(f"| {about} | {_limit(lo, hi)} | {w[1]:g} | {unit} | {w[0]} | "
                     f"{min(x for _, x in allv):g} | {max(x for _, x in allv):g} | met |")
        values += [f"{name},{w},{x!r},{unit},schematic" for w, x in allv]
    (root / "signoff" / "forcel.limits.toml").write_text("\n".join(lim))
    (root / "signoff" / "forcel.toml").write_text(
        'include = "signoff/forcel.limits.toml"\n\n[[bench]]\nname = "trim"\n'
        'command = "python3 -m forcel.trimbench"\n\n' + "\n".join(own))
    (root / "spice").mkdir()
    (root / "spice" / "forcel.spice").write_text(EC_NETLIST)
    _git(root, "init", "-q")
    _git(root, "add", ".")
    _git(root, "commit", "-q", "-m", "first")
    run = root / "build" / "signoff" / "forcel"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "table.md").write_text("\n".join(table) + "\n")
    (run / "spec" / "values.csv").write_text("\n".join(values) + "\n")
    deck = root / "spice" / "forcel.spice"
    (run / "report.json").write_text(json.dumps({
        "name": "forcel", "verdict": "PASS", "figures": {}, "checks": {"spec": {"status": "pass", "items": [], "notes": []}},
        "inputs": {"spice/forcel.spice": hashlib.sha256(deck.read_bytes()).hexdigest()}}))
    for i, (k, *_) in enumerate(CORNERS):
        d = run / "spec" / "trim" / k
        d.mkdir(parents=True)
        (d / "trim_figures.json").write_text(json.dumps(_trim_figures(k, (-0.03, -0.22, 0.22)[i]), indent=1))
    return root, run


def _measured():
    return {(m, k): (post.FO_NOMINAL_HZ[m] * (1 + s), post.FO_NOMINAL_HZ[m] * (1 + s) * 6 / 7, 21.7)
            for m in post.MODES for k, s in zip([c[0] for c in CORNERS], (-0.03, -0.22, 0.22))}


def _ec(run, trims):
    rows = {}
    for ln in ds.electrical_table(run, _measured(), trims):
        if ln.startswith("| ") and not ln.startswith("| parameter"):
            c = [x.strip() for x in ln.strip("|").split("|")]
            rows[c[0]] = c[1:]
    return rows


def test_the_electrical_characteristics_come_from_the_run(tmp_path):
    root, run_dir = _ec_project(tmp_path)
    run = ds.read_run(run_dir, root)
    trims = ds.read_trims(run)
    ec = _ec(run, trims)
    # image rejection: least and greatest over corners, samples and modes; typical the mean at tt
    irr = ec["image rejection at -fo"]
    assert irr[1:] == ["21.56", "21.60", "21.83", "dB"]
    assert "2 mismatch samples a corner" in irr[0]
    # fo and fc of each mode, untrimmed, from the responses at each corner
    assert ec["fo, mode 1 (nominal 1.75 MHz)"][1:] == ["1.3650", "1.6975", "2.1350", "MHz"]
    assert "code 29 (untrimmed)" in ec["fo, mode 1 (nominal 1.75 MHz)"][0]
    assert ec["fo2/fo1 (nominal 1.4286)"][1:4] == ["1.4250", "1.4250", "1.4290"]
    # the drift: the largest at tt over its grid, the grid in words from the configuration
    drift = ec["fo drift"]
    assert drift[1:4] == ["-5.00", "-5.00", "+0.00"] and "-40, 27 and 125 C at 1.62 and 1.98 V" in drift[0]
    assert ec["THD"][1:4] == ["-70.5", "-68.0", "-68.0"]
    # a row judged at one corner: its figure there
    assert ec["supply current"][1:4] == ["1.422", "1.422", "1.422"]
    assert "tt_1v80_27, where the row is judged" in ec["supply current"][0]
    # the trim: codes, the error at the trim point and over temperature, from trim_figures.json
    t = trims["tt_1v80_27"]
    assert ec["trim code, mode 1"][2] == str(t.codes[1])
    assert ec["trimmed fo error"][2] == f"{max((t.err_pct(m) for m in (1, 2, 3)), key=abs):+.2f}"
    table = ec["trimmed fo error over temperature, with the temperature table's offsets"]
    assert table[1:4] == ["-0.07", "+0.28", "+0.28"]
    assert "-40, -25, -10" in table[0]
    plain = ec["trimmed fo error over temperature, without offsets"]
    assert plain[1] == "-4.22" and plain[3] == "+2.58"


def _cross_run(root, fo3_low=2.7962):
    """A run of the crossings' configuration beside the filter's: two corners,
    the two ratio rows."""
    corners = (("ss_lowrc_1v62_125", "ss", 1.62, 125, "low"), ("ff_highrc_1v98_m40", "ff", 1.98, -40, "high"))
    rows = (("fo_ratio_mode2_cross", 1.386, 1.472, (1.4304, 1.4209)),
            ("fo_ratio_mode3_cross", 2.771, 2.943, (fo3_low, 2.9029)))
    cfg = ['kind = "models"\n']
    cfg += [f'[[corner]]\nname = "{n}"\nprocess = "{p}"\nvdd = {v}\ntemp = {t}\nres = "{rc}"\ncap = "{rc}"\n'
            for n, p, v, t, rc in corners]
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    values = ["row,where,value,unit,netlist"]
    for name, lo, hi, vals in rows:
        cfg.append(f'[[spec]]\nname = "{name}"\nfigure = "ac.x"\nmin = {lo}\nmax = {hi}\nabout = "about {name}"\n')
        table.append(f"| about {name} | {_limit(lo, hi)} | {vals[0]:g} |  | {corners[0][0]} | "
                     f"{min(vals):g} | {max(vals):g} | met |")
        values += [f"{name},{c[0]},{x!r},,schematic" for c, x in zip(corners, vals)]
    (root / "signoff" / "forcel_cross.toml").write_text("\n".join(cfg))
    run = root / "build" / "signoff" / "forcel_cross"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "table.md").write_text("\n".join(table) + "\n")
    (run / "spec" / "values.csv").write_text("\n".join(values) + "\n")
    (run / "report.json").write_text(json.dumps({"name": "forcel_cross", "verdict": "PASS", "figures": {},
                                                 "checks": {}, "inputs": {}}))
    return run


def test_the_ratios_at_the_crossings_come_from_their_own_run(tmp_path):
    root, run_dir = _ec_project(tmp_path)
    run = ds.read_run(run_dir, root)
    cross = ds.read_run(_cross_run(root), root)
    rows = {}
    for ln in ds.electrical_table(run, _measured(), ds.read_trims(run), cross):
        if ln.startswith("| ") and not ln.startswith("| parameter"):
            c = [x.strip() for x in ln.strip("|").split("|")]
            rows[c[0]] = c[1:]
    # min and max over the two crossings; no typical, as neither is the typical corner
    assert rows["fo3/fo1 at the crossings"][1:4] == ["2.7962", "-", "2.9029"]
    assert rows["fo2/fo1 at the crossings"][1:4] == ["1.4209", "-", "1.4304"]
    assert "ss transistors with res_high_po and MIM low, 1.62 V, 125 C" in rows["fo3/fo1 at the crossings"][0]
    # the README's table names the crossings' rows and the run's verdict
    table = ds.readme_table(run, run, cross)
    assert "`fo_ratio_mode3_cross` (own, at the crossings)" in table
    assert "verdict PASS (the crossings of passives against transistors" in table


def test_a_ratio_missed_at_a_crossing_is_said_in_its_row(tmp_path):
    root, run_dir = _ec_project(tmp_path)
    run = ds.read_run(run_dir, root)
    cross = ds.read_run(_cross_run(root, fo3_low=2.7676), root)
    text = "\n".join(ds.electrical_table(run, _measured(), ds.read_trims(run), cross))
    row3 = next(ln for ln in text.splitlines() if ln.startswith("| fo3/fo1 (nominal"))
    row2 = next(ln for ln in text.splitlines() if ln.startswith("| fo2/fo1 (nominal"))
    assert "fails its 3% window at the crossing of ss transistors with res_high_po and MIM low, 1.62 V, 125 C" in row3
    assert "fails" not in row2


def test_a_row_the_electrical_characteristics_read_must_be_configured(tmp_path):
    root, run_dir = _ec_project(tmp_path)
    run = ds.read_run(run_dir, root)
    del run.config.specs["noise"]
    with pytest.raises(ds.DatasheetError, match="no row noise"):
        ds.electrical_table(run, _measured(), ds.read_trims(run))


def test_the_trim_section_and_its_plot(tmp_path):
    from forcel import trim
    root, run_dir = _ec_project(tmp_path)
    run = ds.read_run(run_dir, root)
    trims = ds.read_trims(run)
    png = ds.plot_trim(run, trims, tmp_path)
    assert png.name == "datasheet_trim.png" and png.stat().st_size > 10000
    text = "\n".join(ds.trim_section(run, trims, png))
    t = trims["ss_1v62_m40"]
    assert f"| mode 1: code | {trims['tt_1v80_27'].codes[1]} | {t.codes[1]} |" in text
    assert f"{t.fo_mhz[2]:.4f} ({t.err_pct(2):+.2f}%)" in text
    assert f"| trimmed fo2/fo1 ({trim.RATIO[2]:.5f}) | {trims['tt_1v80_27'].ratio2:.5f} |" in text
    # the temperature table, a band a line, from forcel.trim.TABLE
    cs = sorted(trim.TABLE)
    for centre in cs:
        span = (f"below {centre + 7.5:g}" if centre == cs[0] else f"{centre - 7.5:g} and above"
                if centre == cs[-1] else f"{centre - 7.5:g} to {centre + 7.5:g}")
        offs = " | ".join(f"{o:+d}" if o else "0" for o in trim.TABLE[centre])
        assert f"| {centre} | {span} | {offs} |" in text
    assert "15 C band" in text
    # the worst over every corner, with the table and without it
    assert "+0.28% with the table (mode 3, 1.62 V, 125 C at tt_1v80_27)" in text
    assert "-4.22% without it (mode 3, 1.62 V, 125 C at tt_1v80_27)" in text
    assert "![fo against trim code](datasheet_trim.png)" in text


def test_a_missing_trim_run_is_an_error_that_names_it(tmp_path):
    root, run_dir = _ec_project(tmp_path)
    run = ds.read_run(run_dir, root)
    d = run_dir / "spec" / "trim" / "ss_1v62_m40"
    f = d / "trim_figures.json"
    r = json.loads(f.read_text())
    del r["curve_mhz"]
    f.write_text(json.dumps(r))
    with pytest.raises(ds.DatasheetError, match="ss_1v62_m40/trim_figures.json: no curve_mhz"):
        ds.read_trims(run)
    f.unlink()
    with pytest.raises(ds.DatasheetError, match="ss_1v62_m40/trim_figures.json is missing"):
        ds.read_trims(run)
    d.rmdir()
    with pytest.raises(ds.DatasheetError, match="trim/ss_1v62_m40 is missing: the run has no trim run at ss_1v62_m40"):
        ds.read_trims(run)
    del run.config.benches["trim"]
    with pytest.raises(ds.DatasheetError, match="no bench 'trim'"):
        ds.read_trims(run)


def test_the_pins_follow_the_netlist_over_its_continuation_lines(tmp_path):
    root, _ = _ec_project(tmp_path)
    text = "\n".join(ds.pin_table(root))
    assert text.index("| S2 |") < text.index("| TRIM5 |") < text.index("| TRIM0 |") < text.index("| VSS |")
    assert "code 29 (the untrimmed design) by default" in text
    (root / "spice" / "forcel.spice").write_text(EC_NETLIST.replace("VCM VDD", "VCM EXTRA VDD"))
    with pytest.raises(ds.DatasheetError, match="EXTRA"):
        ds.pin_table(root)


def test_row_texts_speak_in_the_products_terms():
    """Every row's about in the project's configurations, which the datasheet
    prints as it stands, names no review code and no outside document."""
    outside = re.compile(r"\b(?:DR|FC|TR|BB)\d+\b|\breview|\bissue\b|\bplan\b|\bbrief\b|architecture", re.I)
    root = Path(__file__).resolve().parents[1]
    abouts = [sp["about"] for f in sorted((root / "signoff").glob("*.toml"))
              for sp in tomllib.loads(f.read_text()).get("spec", []) if "about" in sp]
    assert abouts
    for a in abouts:
        assert not outside.search(a), a


def test_the_datasheet_opens_with_its_characteristics_and_ends_with_its_sources(tmp_path, monkeypatch):
    root, run_dir = _ec_project(tmp_path)
    (root / "doc").mkdir()
    (root / "doc" / "forcel_pole_layout.png").write_bytes(b"png")
    run = ds.read_run(run_dir, root)
    out = tmp_path / "out"
    out.mkdir()

    def png(name):
        (out / name).write_bytes(b"png")
        return out / name
    # the curves need raw files; here they are stubs
    monkeypatch.setattr(ds, "plot_responses", lambda r, o: (png("datasheet_response.png"), _measured()))
    monkeypatch.setattr(ds, "plot_noise", lambda r, o: (png("datasheet_noise.png"),
                                                        {k: 1e-4 for k in r.corners}))
    monkeypatch.setattr(ds, "plot_thd", lambda r, o: (png("datasheet_thd.png"), {"I": -68.0, "Q": -68.5}))
    monkeypatch.setattr(ds, "plot_fo_grid", lambda r, o: (png("datasheet_fo_grid.png"), 18))
    text, made = ds.datasheet(run, run, out, root)
    assert (out / "datasheet_trim.png").is_file() and out / "datasheet_trim.png" in made
    lines = text.splitlines()
    assert lines[0] == "# Forcel datasheet"
    heads = [ln for ln in lines if ln.startswith("## ")]
    assert heads[:5] == ["## Electrical characteristics", "## Pins", "## Modes", "## Trim of absolute fo",
                         "## Curves"]
    assert heads[-1] == "## Where the figures come from"
    # one paragraph of description, then the table
    first = lines.index("## Electrical characteristics")
    assert [ln for ln in lines[1:first] if ln.strip()] == [ds.description()]
    # provenance only in the note at the end: no commit, folder or HEAD before it
    note = text.index("## Where the figures come from")
    assert "HEAD" not in text[:note] and "inputs of commit" not in text[:note]
    assert "build/signoff/forcel" not in text[:note] and "trim_figures.json" in text[note:]
    assert not re.search(r"\b(DR|FC|TR|BB)\d+\b", text)


def test_the_spread_is_the_models_and_names_its_run(tmp_path, monkeypatch):
    from tests.test_spread import CORNERS as SPREAD_CORNERS
    root, run_dir = _project(tmp_path)
    run = ds.read_run(run_dir, root)
    # the test configuration has no ff corner: the spread is not given
    assert "not given" in "\n".join(ds.spread_section(run))
    monkeypatch.setattr(type(run), "corners", property(lambda self: list(SPREAD_CORNERS)))
    for c, p in SPREAD_CORNERS.items():
        d = run_dir / "spec" / "model" / c
        d.mkdir(parents=True, exist_ok=True)
        p.save(d / "model_params.json")
    monkeypatch.setattr(ds, "SPREAD_PARTS", 12)
    text = "\n".join(ds.spread_section(run))
    assert "a figure of the behavioural model" in text.lower() and run.tag in text and "12 parts" in text
    (run_dir / "spec" / "model" / "ff_1v98_125" / "model_params.json").unlink()
    with pytest.raises(ds.DatasheetError, match="model_params.json"):
        ds.spread_section(run)
