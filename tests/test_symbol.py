import os
import re
import subprocess

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
RCFILE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/xschem/xschemrc")

# Each symbol pin gets an I/O pin named after it, so the instance line shows the pin order. xschem
# exits 10 on a top level without I/O pins.
PINS = {"rfp": (-100, -70), "rfn": (-100, -50), "vout": (100, -70), "vss": (0, 110),
        "code0": (-100, -10), "code1": (-100, 10), "code2": (-100, 30), "code3": (-100, 50),
        "code4": (-100, 70)}


def test_symbol_netlists_in_subcircuit_order(tmp_path):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "C {lobrect.sym} 0 0 0 0 {name=xharvest}"]
    for index, (pin, (x, y)) in enumerate(PINS.items()):
        lines.append(f"C {{iopin.sym}} {x} {y} 0 0 {{name=p{index} lab=net_{pin}}}")
    (tmp_path / "place.sch").write_text("\n".join(lines) + "\n")
    (tmp_path / "home" / ".xschem").mkdir(parents=True)
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", RCFILE,
                    "--tcl", f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{ROOT}/xschem",
                    "-o", str(tmp_path), str(tmp_path / "place.sch")],
                   check=True, stdin=subprocess.DEVNULL, timeout=120,
                   env=dict(os.environ, HOME=str(tmp_path / "home"), PDK="ihp-sg13g2"), cwd=tmp_path)
    netlist = (tmp_path / "place.spice").read_text()

    subckt = re.search(r"^\.subckt lobrect (.*)$", open(os.path.join(ROOT, "spice", "lobrect.spice")).read(), re.M)
    order = subckt.group(1).split()
    assert f"xharvest {' '.join('net_' + pin for pin in order)} lobrect" in netlist
    assert f".include {os.path.join(ROOT, 'spice', 'lobrect.spice')}" in netlist
