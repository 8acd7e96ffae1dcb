import os
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
LATCHUP = ROOT / "checks" / "latchup_tap_reach.py"
WIDE_METAL = ROOT / "checks" / "wide_metal_space.py"

# IHP SG13G2 drawing layers, as the kit's layer properties give them
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def write_gds(folder, shapes, name="case.gds"):
    """A one-cell GDS of boxes given in um as (layer, x1, y1, x2, y2)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for (layer, datatype), x1, y1, x2, y2 in shapes:
        index = layout.layer(layer, datatype)
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = folder / name
    layout.write(str(path))
    return path


def run(script, path, environment=None):
    result = subprocess.run([sys.executable, str(script), str(path)], capture_output=True, text=True,
                            env=environment, cwd=ROOT)
    return result.returncode, result.stdout + result.stderr


def count(output):
    lines = [line for line in output.splitlines() if "violations = " in line]
    assert len(lines) == 1, output
    return int(lines[0].rsplit("=", 1)[1])


def n_plus(x, y, width=2.0, height=2.0):
    return (ACTIV, x, y, x + width, y + height)


def tap(x, y, width=1.0, height=1.0):
    return [(ACTIV, x, y, x + width, y + height), (PSD, x - 0.2, y - 0.2, x + width + 0.2, y + height + 0.2)]


# LU.B

@pytest.mark.parametrize("reach, expected", [(15.0, 0), (19.9, 0), (20.2, 1), (25.0, 1)])
def test_latchup_reach_along_an_axis(tmp_path, reach, expected):
    # the tap is taller than the N+ area, so its far edge is the farthest part
    path = write_gds(tmp_path, [n_plus(0, 0)] + tap(reach, -1.0, height=4.0))
    code, output = run(LATCHUP, path)
    assert count(output) == expected
    assert code == (1 if expected else 0)


@pytest.mark.parametrize("offset, expected", [(14.0, 0), (14.85, 1)])
def test_latchup_reach_is_euclidean_on_a_diagonal(tmp_path, offset, expected):
    # points offset by 14 um both ways lie 19.8 um apart, by 14.85 um 21.0 um
    path = write_gds(tmp_path, [n_plus(0, 0, width=0.2, height=0.2)] + tap(offset, offset))
    code, output = run(LATCHUP, path)
    assert count(output) == expected
    assert code == (1 if expected else 0)


def test_latchup_far_end_of_a_long_n_plus_strip(tmp_path):
    # the tap's pSD ends on the strip, so only the last 10.2 um are out of reach
    path = write_gds(tmp_path, [n_plus(0, 0, width=30.0)] + tap(-1.2, 0.5))
    code, output = run(LATCHUP, path)
    assert count(output) == 1
    assert code == 1
    left = float(output.split("LU.b at (", 1)[1].split(",", 1)[0])
    assert 19.7 < left <= 19.8


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_latchup_two_areas_in_both_orders(tmp_path, order):
    areas = [n_plus(10.0, 0), n_plus(40.0, 0)]
    if order == "far first":
        areas.reverse()
    path = write_gds(tmp_path, areas + tap(0, 0.5))
    code, output = run(LATCHUP, path)
    assert count(output) == 1
    assert "(40.000," in output


def test_latchup_n_plus_inside_a_well_is_not_checked(tmp_path):
    path = write_gds(tmp_path, [n_plus(0, 0), (NWELL, -1, -1, 3, 3)] + tap(60.0, 0))
    code, output = run(LATCHUP, path)
    assert count(output) == 0
    assert code == 0


def test_latchup_p_plus_inside_a_well_is_no_tie(tmp_path):
    path = write_gds(tmp_path, [n_plus(0, 0), (NWELL, 7, -1, 11, 3)] + tap(8.0, 0.5))
    code, output = run(LATCHUP, path)
    assert count(output) == 1
    assert code == 1


def test_latchup_no_tie_at_all(tmp_path):
    path = write_gds(tmp_path, [n_plus(0, 0)])
    code, output = run(LATCHUP, path)
    assert count(output) == 1
    assert code == 1


# WIDE METAL SPACE

def pair(layer, width, space, run, length=None, other_width=None):
    """Two parallel lines along x, the second above the first, overlapping by run."""
    length = length if length is not None else run
    other_width = other_width if other_width is not None else width
    return [(layer, 0, 0, length, width),
            (layer, length - run, width + space, 2 * length - run, width + space + other_width)]


@pytest.mark.parametrize("layer, width, space, run, expected", [
    (METAL1, 0.50, 0.20, 5.0, 1),     # M1.e
    (METAL1, 0.50, 0.22, 5.0, 0),
    (METAL1, 0.30, 0.20, 5.0, 0),     # not wider than 0.3 um
    (METAL1, 0.50, 0.20, 0.9, 0),     # run under 1 um
    (METAL1, 0.50, 0.20, 1.0, 0),     # run of exactly 1 um
    (METAL1, 0.50, 0.20, 1.1, 1),
    (METAL1, 0.35, 0.20, 5.0, 1),     # wide on Metal1 ...
    (METAL2, 0.35, 0.20, 5.0, 0),     # ... but not on Metal2
    (METAL3, 0.40, 0.23, 2.0, 1),     # Mn.e
    (METAL3, 0.40, 0.24, 2.0, 0),
    (METAL3, 0.39, 0.23, 2.0, 0),
    (METAL2, 12.0, 0.50, 12.0, 1),    # Mn.f
    (METAL2, 12.0, 0.60, 12.0, 0),
    (METAL2, 12.0, 0.50, 9.0, 0),     # run under 10 um leaves Mn.e alone
    (METAL1, 12.0, 0.50, 12.0, 1),    # M1.f
    (TOPMETAL2, 6.0, 4.0, 60.0, 1),   # TM2.bR
    (TOPMETAL2, 6.0, 5.0, 60.0, 0),
    (TOPMETAL2, 6.0, 4.0, 40.0, 0),
    (TOPMETAL2, 6.0, 4.0, 50.0, 0),
    (TOPMETAL2, 4.0, 4.0, 60.0, 0),
])
def test_wide_metal_space(tmp_path, layer, width, space, run, expected):
    path = write_gds(tmp_path, pair(layer, width, space, run))
    code, output = run_wide(path)
    assert count(output) == expected, output
    assert code == (1 if expected else 0)


@pytest.mark.parametrize("wide_first", [True, False])
def test_wide_metal_one_wide_line_in_both_orders(tmp_path, wide_first):
    widths = (0.5, 0.2) if wide_first else (0.2, 0.5)
    path = write_gds(tmp_path, pair(METAL2, widths[0], 0.22, 3.0, other_width=widths[1]))
    code, output = run_wide(path)
    assert count(output) == 1, output
    assert code == 1


def run_wide(path):
    return run(WIDE_METAL, path)


# INPUTS THAT CANNOT BE CHECKED

@pytest.mark.parametrize("script", [LATCHUP, WIDE_METAL])
def test_missing_layout_fails(tmp_path, script):
    code, output = run(script, tmp_path / "absent.gds")
    assert code == 2
    assert "no layout" in output


@pytest.mark.parametrize("script", [LATCHUP, WIDE_METAL])
def test_garbled_layout_fails(tmp_path, script):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream file")
    code, output = run(script, path)
    assert code == 2
    assert "unreadable" in output


@pytest.mark.parametrize("script", [LATCHUP, WIDE_METAL])
def test_layout_without_cells_fails(tmp_path, script):
    layout = db.Layout()
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    code, output = run(script, path)
    assert code == 2


@pytest.mark.parametrize("script", [LATCHUP, WIDE_METAL])
def test_unknown_kit_fails(tmp_path, script):
    path = write_gds(tmp_path, [n_plus(0, 0)] + tap(5.0, 0.5))
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    code, output = run(script, path, environment)
    assert code == 2
    assert "no layer properties" in output
