import json
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable
KIT_DRC = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech/drc"
CELL = "velin_core"
STEP = 0.01  # um, two grid steps

# Layer numbers come from the script under test, so both read one table
sys.path.insert(0, str(SCRIPT.parent))
from rules import ACTIV, METALS, NSD_BLOCK, NWELL, PSD  # noqa: E402

# Rule, kit key, layer, width above, parallel run above, space
WIDE_LINE_CASES = [
    ("M1.e", "M1_e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "M1_f", "Metal1", 10.0, 10.0, 0.6),
    ("Mn.e", "Mn_e", "Metal2", 0.39, 1.0, 0.24),
    ("Mn.e", "Mn_e", "Metal3", 0.39, 1.0, 0.24),
    ("Mn.e", "Mn_e", "Metal4", 0.39, 1.0, 0.24),
    ("Mn.e", "Mn_e", "Metal5", 0.39, 1.0, 0.24),
    ("Mn.f", "Mn_f", "Metal4", 10.0, 10.0, 0.6),
    ("TM2.bR", "TM2_bR", "TopMetal2", 5.0, 50.0, 5.0),
]
CASE_IDS = [f"{case[0]}-{case[2]}" for case in WIDE_LINE_CASES]

# Neither an N+ area nor a tie, so it leaves LU.b alone and gives the core its Activ and Metal1
BASE = [
    (NWELL, (-60, -60, -50, -50)),
    (ACTIV, (-57, -57, -55, -55)),
    (PSD, (-57.2, -57.2, -54.8, -54.8)),
    (METALS["Metal1"], (-57, -53, -56.8, -52)),
]

# Tie with its right edge at x = 1 um
TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2))]


# HELPERS

def draw(path, shapes, children=(), cell=CELL):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for number, (child_shapes, x, y) in enumerate(children):
        child = layout.create_cell(f"child{number}")
        for layer, box in child_shapes:
            child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


def run_rules(*arguments):
    try:
        return subprocess.run([PYTHON, str(SCRIPT), *map(str, arguments)],
                              capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        pytest.fail("rules.py did not finish in 120 s")


def check(folder, shapes, children=()):
    path = draw(folder / "core.gds", BASE + shapes, children)
    result = run_rules(path, CELL)
    lines = dict(re.findall(r"^(LU\.b|wide-line spacing): (.*)$", result.stdout, re.MULTILINE))
    if set(lines) != {"LU.b", "wide-line spacing"} or result.returncode not in (0, 1):
        pytest.fail(f"rules.py exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    found = {}
    for title, text in lines.items():
        count, worst = re.fullmatch(r"(\d+) violations?, (.*)", text).groups()
        found[title] = (int(count), worst)
    assert result.returncode == (1 if any(count for count, _ in found.values()) else 0)
    return found


def nplus_at(distance):
    # N+ square whose far edge is the given distance right of the tie
    return [(ACTIV, (distance, 0, distance + 1, 1))]


def frame(layer, low, high, width):
    # Square ring whose hole spans low to high on both axes
    return [
        (layer, (low - width, low - width, high + width, low)),
        (layer, (low - width, high, high + width, high + width)),
        (layer, (low - width, low, low, high)),
        (layer, (high, low, high + width, high)),
    ]


def wide_line(layer, width, run, space):
    neighbour = 2.0 if layer == "TopMetal2" else 0.2
    return [
        (METALS[layer], (0, 0, width, run + 10)),
        (METALS[layer], (width + space, 5, width + space + neighbour, 5 + run)),
    ]


@pytest.fixture(scope="session", autouse=True)
def klayout_python():
    result = subprocess.run([PYTHON, "-c", "import klayout.db"], capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"{PYTHON} cannot import klayout.db, rules.py cannot run:\n{result.stderr}")


# KIT VALUES

def test_layers_match_kit():
    deck = KIT_DRC / "rule_decks" / "layers_def.drc"
    if not deck.is_file():
        pytest.fail(f"kit layer definitions not found at {deck}")
    kit = {name: (int(layer), int(datatype)) for name, layer, datatype in
           re.findall(r"^(\w+) = get_polygons\((\d+), (\d+)\)", deck.read_text(), re.MULTILINE)}
    assert kit["activ_drw"] == ACTIV
    assert kit["nsd_block"] == NSD_BLOCK
    assert kit["psd_drw"] == PSD
    assert kit["nwell_drw"] == NWELL
    for name, layer in METALS.items():
        assert kit[f"{name.lower()}_drw"] == layer


def test_values_match_kit():
    table = KIT_DRC / "rule_decks" / "sg13g2_tech_default.json"
    if not table.is_file():
        pytest.fail(f"kit rule values not found at {table}")
    kit = json.loads(table.read_text())["drc_rules"]
    assert kit["LU_b"] == 20.0
    for _, key, _, width, run, space in WIDE_LINE_CASES:
        assert (kit[f"{key}_w"], kit[f"{key}_cr"], kit[key]) == (width, run, space)


# LU.B

@pytest.mark.parametrize("distance, count", [(19.9, 0), (20.0, 0), (20.1, 1), (25.0, 1)])
def test_nplus_distance(tmp_path, distance, count):
    found = check(tmp_path, TIE + nplus_at(distance))
    assert found["LU.b"][0] == count
    assert found["LU.b"][1].startswith(f"worst {distance:.3f} um from a substrate tie")


def test_distance_is_euclidean(tmp_path):
    # 15 um along both axes, so a square sizing would pass it
    found = check(tmp_path, TIE + [(ACTIV, (15, 15, 16, 16))])
    assert found["LU.b"][0] == 1
    assert found["LU.b"][1].startswith("worst 21.213 um")

    found = check(tmp_path, TIE + [(ACTIV, (13, 13, 14, 14))])
    assert found["LU.b"][0] == 0
    assert found["LU.b"][1].startswith("worst 18.385 um")

    # Far corner 18 um right of and 9 um above the tie corner
    found = check(tmp_path, TIE + [(ACTIV, (18, 9, 19, 10))])
    assert found["LU.b"][0] == 1
    assert found["LU.b"][1].startswith("worst 20.125 um")


@pytest.mark.parametrize("size, count", [(38, 0), (42, 1)])
def test_nplus_inside_guard_ring(tmp_path, size, count):
    # N+ square on the center of the size by size hole of a ring tie
    center = size / 2
    ring = frame(ACTIV, 0, size, 1) + frame(PSD, 0.2, size - 0.2, 1.4)
    found = check(tmp_path, ring + [(ACTIV, (center - 0.5, center - 0.5, center + 0.5, center + 0.5))])
    assert found["LU.b"][0] == count
    assert found["LU.b"][1].startswith(f"worst {center:.3f} um")


def test_far_end_of_long_nplus(tmp_path):
    found = check(tmp_path, TIE + [(ACTIV, (2, 0, 26, 1))])
    assert found["LU.b"][0] == 1
    assert found["LU.b"][1].startswith("worst 25.000 um")


def test_tie_inside_nwell_does_not_count(tmp_path):
    pmos = [(NWELL, (27, -2, 35, 3)), (ACTIV, (28, 0, 29, 1)), (PSD, (27.8, -0.2, 29.2, 1.2))]
    found = check(tmp_path, TIE + nplus_at(25) + pmos)
    assert found["LU.b"][0] == 1
    assert found["LU.b"][1].startswith("worst 25.000 um")


def test_nplus_inside_nwell_is_exempt(tmp_path):
    found = check(tmp_path, TIE + nplus_at(25) + [(NWELL, (24, -2, 28, 3))])
    assert found["LU.b"] == (0, "no N+ outside NWell")


def test_nsd_block_is_not_nplus(tmp_path):
    found = check(tmp_path, TIE + nplus_at(25) + [(NSD_BLOCK, (24.8, -0.2, 26.2, 1.2))])
    assert found["LU.b"] == (0, "no N+ outside NWell")


def test_no_tie(tmp_path):
    found = check(tmp_path, nplus_at(2))
    assert found["LU.b"] == (1, "no substrate tie")


# WIDE-LINE SPACING

@pytest.mark.parametrize("rule, key, layer, width, run, space", WIDE_LINE_CASES, ids=CASE_IDS)
def test_wide_line_too_close(tmp_path, rule, key, layer, width, run, space):
    found = check(tmp_path, wide_line(layer, width + STEP, run + STEP, space - STEP))
    assert found["wide-line spacing"][0] == 1
    assert found["wide-line spacing"][1].startswith(
        f"worst {layer} ({rule}) {space - STEP:.3f} um, needs {space:g} um")


@pytest.mark.parametrize("limit", ["space", "width", "run"])
@pytest.mark.parametrize("rule, key, layer, width, run, space", WIDE_LINE_CASES, ids=CASE_IDS)
def test_wide_line_at_limit(tmp_path, limit, rule, key, layer, width, run, space):
    # Exactly one value sits on its limit, the others stay on the failing side
    values = {"width": width + STEP, "run": run + STEP, "space": space - STEP}
    values[limit] = {"width": width, "run": run, "space": space}[limit]
    found = check(tmp_path, wide_line(layer, **values))
    assert found["wide-line spacing"] == (0, "no wide line too close")


def test_two_wide_lines(tmp_path):
    # The kit deck misses this gap
    shapes = [(METALS["Metal1"], (0, 0, 0.4, 5)), (METALS["Metal1"], (0.6, 0, 1.0, 5))]
    found = check(tmp_path, shapes)
    assert found["wide-line spacing"][0] == 1
    assert found["wide-line spacing"][1].startswith("worst Metal1 (M1.e) 0.200 um")


def test_metals_do_not_mix(tmp_path):
    shapes = [(METALS["Metal1"], (0, 0, 1, 20)), (METALS["Metal2"], (1.1, 0, 1.3, 20))]
    found = check(tmp_path, shapes)
    assert found["wide-line spacing"] == (0, "no wide line too close")


# HIERARCHY

def test_cell_is_flattened(tmp_path):
    metal1 = METALS["Metal1"]
    child = TIE + [(metal1, (0, 5, 0.2, 7))]
    found = check(tmp_path, nplus_at(24) + [(metal1, (29.3, 0, 29.8, 10))], children=[(child, 29, 0)])
    assert found["LU.b"][0] == 0
    assert found["LU.b"][1].startswith("worst 5.000 um")
    assert found["wide-line spacing"][0] == 1
    assert found["wide-line spacing"][1].startswith("worst Metal1 (M1.e) 0.100 um")


# FAILURES

def expect_error(result, message):
    assert result.returncode == 2, result.stdout + result.stderr
    assert message in result.stderr


def test_missing_file(tmp_path):
    expect_error(run_rules(tmp_path / "none.gds", CELL), "no such file")


def test_unreadable_file(tmp_path):
    path = tmp_path / "core.gds"
    path.write_text("not a layout\n")
    expect_error(run_rules(path, CELL), "cannot read")


def test_missing_cell(tmp_path):
    path = draw(tmp_path / "core.gds", BASE, cell="other")
    expect_error(run_rules(path, CELL), f"no cell {CELL}")


@pytest.mark.parametrize("name, layer", [("Activ", ACTIV), ("Metal1", METALS["Metal1"])])
def test_missing_layer(tmp_path, name, layer):
    shapes = [shape for shape in BASE if shape[0] != layer]
    path = draw(tmp_path / "core.gds", shapes)
    expect_error(run_rules(path, CELL), f"nothing on {name} {layer[0]}/{layer[1]}")


def test_missing_arguments():
    expect_error(run_rules(), "usage")
