import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
CASES = sorted((ROOT / "tests" / "cases" / "rules").glob("*.txt"))

specification = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(specification)
specification.loader.exec_module(rules)


def read_case(path):
    """Rectangles by layer name in um, and the expected count, worst figure and place of each rule group."""
    shapes, expected = [], {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "expect":
            group, count, rest = words[1], int(words[2]), words[3:]
            worst = float(rest[0]) if rest else None
            place = (float(rest[2]), float(rest[3])) if len(rest) > 1 else None
            expected[group] = (count, worst, place)
        else:
            shapes.append((words[0], *map(float, words[1:])))
    return shapes, expected


def draw(shapes, path, cell_name="case"):
    numbers = rules.layer_numbers()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for name, left, bottom, right, top in shapes:
        cell.shapes(layout.layer(*numbers[name])).insert(db.DBox(left, bottom, right, top))
    layout.write(str(path))
    return path


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


@pytest.mark.parametrize("case", CASES, ids=[case.stem for case in CASES])
def test_case_counts_and_worst(case, tmp_path):
    shapes, expected = read_case(case)
    groups = rules.check(draw(shapes, tmp_path / "case.gds"), "case")
    assert set(expected) == set(groups)
    for group, (count, worst, place) in expected.items():
        violations = groups[group]
        assert len(violations) == count, rules.report(groups)
        if worst is None:
            continue
        top = rules.worst(group, violations)
        if math.isinf(worst):
            assert math.isinf(top.figure)
        else:
            assert top.figure == pytest.approx(worst, abs=0.0011)
        if place:
            assert (top.x, top.y) == pytest.approx(place, abs=0.005)


def test_exit_status_and_listing(tmp_path):
    clean, _ = read_case(ROOT / "tests" / "cases" / "rules" / "m1_right_inside.txt")
    result = run(draw(clean, tmp_path / "clean.gds"))
    assert result.returncode == 0, result.stderr
    assert [line.split()[:3] for line in result.stdout.splitlines()] == [["LU.b", "0", "violations"],
                                                                          ["wide-line", "0", "violations"]]

    failing, _ = read_case(ROOT / "tests" / "cases" / "rules" / "m1_two_narrower_first.txt")
    result = run(draw(failing, tmp_path / "failing.gds"), "case")
    assert result.returncode == 1
    listed = [line for line in result.stdout.splitlines() if line.startswith("    M1.e at")]
    assert len(listed) == 2
    assert result.stdout.splitlines()[1].endswith("at (0.495, 1.000) um")


def test_unusable_input_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(200)))
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    blank = tmp_path / "blank.gds"
    layout = db.Layout()
    layout.create_cell("case")
    layout.write(str(blank))
    cellless = tmp_path / "cellless.gds"
    db.Layout().write(str(cellless))
    drawn = draw([("Metal1.drawing", 0, 0, 1, 1)], tmp_path / "drawn.gds")
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(drawn.read_bytes()[:len(drawn.read_bytes()) // 2])

    for arguments, message in [((tmp_path / "missing.gds",), "no GDS"), ((garbled,), "cannot read"), ((truncated,), "cannot read"),
                               ((empty,), "is empty"), ((cellless,), "holds no cell"), ((blank,), "holds no shapes"),
                               ((drawn, "other"), "has no cell other")]:
        result = run(*arguments)
        assert result.returncode == 2 and message in result.stderr, (arguments, result.stderr)
        with pytest.raises(rules.RuleError, match=message):
            rules.check(*arguments)


def test_two_top_cells_need_a_name(tmp_path):
    layout = db.Layout()
    numbers = rules.layer_numbers()
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(*numbers["Metal1.drawing"])).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "two.gds"))
    with pytest.raises(rules.RuleError, match="2 top cells"):
        rules.check(tmp_path / "two.gds")
    assert run(tmp_path / "two.gds", "second").returncode == 0


def test_missing_kit_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="layer map"):
        rules.layer_numbers(str(tmp_path))


def test_shapes_in_a_rotated_subcell_are_placed_in_the_top_cell(tmp_path):
    shapes = read_case(ROOT / "tests" / "cases" / "rules" / "lu_right_outside.txt")[0]
    shapes += read_case(ROOT / "tests" / "cases" / "rules" / "m1_right_outside.txt")[0]
    layout = db.Layout()
    layout.read(str(draw(shapes, tmp_path / "child.gds", "child")))
    top = layout.create_cell("top")
    top.insert(db.DCellInstArray(layout.cell("child").cell_index(), db.DTrans(db.DTrans.R90, db.DVector(100, 50))))
    layout.write(str(tmp_path / "top.gds"))

    groups = rules.check(tmp_path / "top.gds", "top")
    latchup, spacing = rules.worst("LU.b", groups["LU.b"]), rules.worst("wide-line", groups["wide-line"])
    assert (latchup.figure, latchup.x, latchup.y) == pytest.approx((20.010, 100, 71.010), abs=0.002)
    assert (spacing.figure, spacing.x, spacing.y) == pytest.approx((0.219, 99, 50.5095), abs=0.002)
