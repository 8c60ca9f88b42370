"""Layout plot tests"""
import os
import pathlib
import struct
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "nuthatch" / "layout_plot.py"

# A block of the stage's width, 24 legs of poly, diffusion and metal in two rows, so that the
# PNG size is checked on a drawing as busy as the stage's.
MAKE_GDS = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("nh_plot_case")
rows = {(65, 20): (0, 4), (66, 20): (1, 2), (68, 20): (-1, 6)}
for (number, datatype), (offset, height) in rows.items():
    shapes = top.shapes(layout.layer(number, datatype))
    for row in range(2):
        for leg in range(24):
            x = 20.0*leg + offset
            y = 60.0*row + offset
            shapes.insert(db.DBox(x, y, x + 12 - 2*offset, y + 40*height/6))
layout.write(sys.argv[1])
"""


def report(text):
    print(text, flush=True)


def python_exe():
    path = os.environ.get("PYTHON_EXE")
    assert path, "PYTHON_EXE is not set, and the plot needs its klayout module"
    return path


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n", f"{path} is not a PNG"
    return struct.unpack(">II", header[16:24])


@pytest.fixture(scope="module")
def case_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("layout_plot") / "nh_plot_case.gds"
    report(f"writing {path}")
    subprocess.run([python_exe(), "-c", MAKE_GDS, str(path)], check=True, timeout=60)
    return path


def test_plot_of_a_block(case_gds, tmp_path):
    png = tmp_path / "plot.png"
    report(f"plotting {case_gds}")
    run = subprocess.run([python_exe(), str(SCRIPT), str(case_gds), str(png)], capture_output=True,
                         text=True, timeout=120)
    report(run.stdout + run.stderr)
    assert run.returncode == 0
    assert f"read {case_gds}, cell nh_plot_case" in run.stdout
    assert f"wrote {png}" in run.stdout
    width, height = png_size(png)
    assert width == 1200 and 300 <= height <= 1200
    assert png.stat().st_size < 300_000


def test_missing_layout_fails(tmp_path):
    png = tmp_path / "plot.png"
    run = subprocess.run([python_exe(), str(SCRIPT), str(tmp_path / "none.gds"), str(png)],
                         capture_output=True, text=True, timeout=60)
    report(run.stdout + run.stderr)
    assert run.returncode != 0
    assert "no layout at" in run.stderr
    assert not png.exists()


def test_unknown_cell_fails(case_gds, tmp_path):
    png = tmp_path / "plot.png"
    run = subprocess.run([python_exe(), str(SCRIPT), str(case_gds), str(png), "--cell", "nh_none"],
                         capture_output=True, text=True, timeout=60)
    report(run.stdout + run.stderr)
    assert run.returncode != 0
    assert "no cell nh_none" in run.stderr
    assert not png.exists()
