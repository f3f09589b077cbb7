"""The drawn cells against their committed fingerprints, and the macro's GDS against its LEF.

The split of the layout script into one file a cell was checked once with KLayout's XOR of the
real GDS, before and after, with no difference on any layer. GDS is never committed, so this test
compares something weaker: it rebuilds every cell and compares, layer by layer, the fingerprint of
its merged geometry (polygon count, area, bounding box and a hash of the polygons' points) and of
its labels with the files in tests/cases/layout, which tests/cases/layout/fingerprint.py writes.
A change to a shared primitive therefore names every cell and layer that it moves. After an
intended change, rerun that script on the cells it moved and commit their files.
"""
import os
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "layout"
CELLS = ["torva_buffer", "torva_bias", "torva_ota", "torva_pass", "torva_sink", "torva_trim", "torva_clamp",
         "torva_core"]


def klayout_python():
    return os.environ.get("KLAYOUT_PYTHON") or os.environ.get("PYTHON_EXE") or sys.executable


def run(*command):
    completed = subprocess.run([klayout_python(), *command], cwd=ROOT, capture_output=True, text=True)
    if completed.returncode:
        pytest.fail(f"{' '.join(command)} failed:\n{completed.stderr}", pytrace=False)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    run("layout/torva_layout.py", "--out", str(folder / "gds"))
    run(str(CASES / "fingerprint.py"), "--gds", str(folder / "gds"), "--out", str(folder / "fingerprints"), *CELLS)
    return folder


def records(text):
    """Fingerprint lines keyed by what they describe (the cell's box, a layer or its labels)."""
    found = {}
    for line in text.splitlines():
        if line and not line.startswith("#"):
            words = line.split()
            found[" ".join(words[:2])] = " ".join(words[2:])
    return found


def differences(cell, expected, actual):
    return [f"{cell} {key}: expected {expected.get(key, 'nothing')}, drawn {actual.get(key, 'nothing')}"
            for key in sorted(set(expected) | set(actual)) if expected.get(key) != actual.get(key)]


def test_differences_name_the_cell_and_layer():
    expected = records("cell c bbox 0 0 1 1\nlayer 68/20 polygons 1 area 1.0\n")
    actual = records("cell c bbox 0 0 1 1\nlayer 68/20 polygons 1 area 2.0\nlayer 69/20 polygons 1 area 1.0\n")
    found = differences("torva_x", expected, actual)
    assert len(found) == 2
    assert found[0].startswith("torva_x layer 68/20: expected polygons 1 area 1.0")
    assert found[1] == "torva_x layer 69/20: expected nothing, drawn polygons 1 area 1.0"


def test_every_cell_matches_its_fingerprint(built):
    found = []
    for cell in CELLS:
        expected = records((CASES / f"{cell}.txt").read_text())
        actual = records((built / "fingerprints" / f"{cell}.txt").read_text())
        assert expected, f"{cell}.txt holds no fingerprint"
        found += differences(cell, expected, actual)
    assert not found, "drawn cells differ from their fingerprints:\n" + "\n".join(found)


def lef_outline(text):
    origin = re.search(r"^\s*ORIGIN\s+(\S+)\s+(\S+)\s*;", text, re.M)
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M)
    assert origin and size, "the LEF has no ORIGIN or SIZE"
    left, bottom = -float(origin[1]), -float(origin[2])
    return left, bottom, left + float(size[1]), bottom + float(size[2])


def test_macro_drawing_fills_its_lef_outline(built):
    text = (built / "gds" / "torva_core.lef").read_text()
    outline = lef_outline(text)
    box = records((built / "fingerprints" / "torva_core.txt").read_text())["cell torva_core"].split()[1:]
    assert tuple(float(value) for value in box) == pytest.approx(outline, abs=1e-6)
    assert outline[:2] == (0, 0)

    rectangles = re.findall(r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", text)
    assert rectangles
    outside = [rectangle for rectangle in rectangles
               if not (outline[0] - 1e-6 <= float(rectangle[0]) and outline[1] - 1e-6 <= float(rectangle[1])
                       and float(rectangle[2]) <= outline[2] + 1e-6 and float(rectangle[3]) <= outline[3] + 1e-6)]
    assert not outside, f"LEF shapes outside the outline {outline}: {outside}"
