"""The xschem symbol of the top places as its subcircuit: a schematic that
places it, with a label on every pin, netlists to an instance line whose nets
are the subcircuit's ports in order."""
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def label_symbol() -> Path:
    """xschem's own pin label, from its installed library."""
    exe = shutil.which("xschem")
    assert exe, "xschem is not on this machine"
    lab = Path(exe).resolve().parents[1] / "share" / "xschem" / "xschem_library" / "devices" / "lab_pin.sym"
    assert lab.is_file(), f"xschem's lab_pin.sym is not at {lab}"
    return lab


def subckt_ports(path: Path, name: str) -> list[str]:
    text = path.read_text().replace("\n+", " ")
    m = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)$", text, re.M | re.I)
    assert m, f"no .subckt {name} in {path}"
    return m.group(1).split()


def symbol_pins(path: Path) -> list[tuple[str, float, float]]:
    """Each pin box's name and centre, in the symbol's order."""
    pins = []
    for ln in path.read_text().splitlines():
        m = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{.*\bname=(\w+)", ln)
        if m:
            x1, y1, x2, y2 = map(float, m.groups()[:4])
            pins.append((m.group(5), (x1 + x2) / 2, (y1 + y2) / 2))
    return pins


def netlist_instance(tmp: Path, sym: Path) -> list[str]:
    lab = label_symbol()
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{sym}}} 0 0 0 0 {{name=x1}}"]
    for k, (name, x, y) in enumerate(symbol_pins(sym)):
        lines.append(f"C {{{lab}}} {x:g} {y:g} 0 0 {{name=l{k} lab=pin_{name}}}")
    sch = tmp / "place.sch"
    sch.write_text("\n".join(lines) + "\n")
    run = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "-r", "-o", str(tmp),
                          "--netlist_filename", "place.spice", str(sch)],
                         capture_output=True, text=True, timeout=120)
    out = tmp / "place.spice"
    assert out.is_file(), f"xschem wrote no netlist: {run.stdout[-500:]} {run.stderr[-500:]}"
    text = re.sub(r"\n\+", " ", out.read_text())
    inst = [ln.split() for ln in text.splitlines() if ln.lower().startswith("x1 ")]
    assert len(inst) == 1, f"one instance line expected in {out}: {out.read_text()}"
    return inst[0]


def test_forcel_symbol_places_as_its_subcircuit(tmp_path):
    ports = subckt_ports(ROOT / "spice" / "forcel.spice", "forcel")
    sym = ROOT / "xschem" / "forcel.sym"
    assert [p for p, _, _ in symbol_pins(sym)] == ports
    inst = netlist_instance(tmp_path, sym)
    assert inst[-1] == "forcel"
    assert inst[1:-1] == [f"pin_{p}" for p in ports]
