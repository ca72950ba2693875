import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# a 4 by 5 um well tied to in_a, a pmos diffusion in it wired to hold_a, and a 2 by 3 um well on vddq
DRAW = """
import os
import pya

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")


def box(spec, x1, y1, x2, y2):
    top.shapes(layout.layer(*spec)).insert(pya.DBox(x1, y1, x2, y2))


def tied(x, y, net):
    box((1, 0), x, y, x + 0.5, y + 0.5)
    box((6, 0), x + 0.17, y + 0.17, x + 0.33, y + 0.33)
    box((8, 0), x, y, x + 0.5, y + 0.5)
    box((19, 0), x + 0.155, y + 0.155, x + 0.345, y + 0.345)
    box((10, 0), x, y, x + 0.5, y + 0.5)
    if net:
        top.shapes(layout.layer(10, 2)).insert(pya.DText(net, pya.DTrans(x + 0.25, y + 0.25)))


box((31, 0), 0, 0, 4, 5)
tied(1, 1, os.environ["TIE_NET"])
box((14, 0), 1.8, 2.8, 3.2, 4.2)
tied(2, 3, "hold_a")
box((31, 0), 10, 0, 12, 3)
tied(10.5, 1, "vddq")
layout.write(os.environ["CORE_GDS"])
"""


def extract(folder, tie_net="in_a", draw=True):
    gds = folder / "core.gds"
    out = folder / "wells.spice"
    environment = dict(os.environ, CORE_GDS=str(gds), CORE_WELLS=str(out), TIE_NET=tie_net)
    if draw:
        script = folder / "draw.py"
        script.write_text(DRAW)
        subprocess.run(["klayout", "-zz", "-r", str(script)], env=environment, check=True)
    result = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "wells.py")], env=environment,
                            capture_output=True, text=True)
    return result.returncode, out.read_text() if out.exists() else ""


def test_well_on_a_signal_net_gets_its_drawn_area_and_perimeter(tmp_path):
    code, text = extract(tmp_path)
    assert code == 0
    lines = [line for line in text.splitlines() if not line.startswith("*")]
    assert lines == [".subckt bosc_core_wells in_a vss",
                     "xwell1 in_a vss ddnwpsub ab=20.0000p pb=18.0000u",
                     ".ends bosc_core_wells"]


def test_well_without_a_label_fails(tmp_path):
    code, text = extract(tmp_path, tie_net="")
    assert code != 0
    assert text == ""


def test_missing_layout_fails(tmp_path):
    code, text = extract(tmp_path, draw=False)
    assert code != 0
    assert text == ""
