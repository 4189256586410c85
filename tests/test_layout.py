import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("bgr_core_layout", os.path.join(ROOT, "layout", "bgr_core.py"))
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


def centroid(points):
    return (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))


def test_array_levels_share_the_centre():
    rows = [line.split() for line in layout.ARRAY.strip().splitlines()]
    places = {}
    for i, row in enumerate(rows):
        for j, code in enumerate(row):
            places.setdefault(code, []).append((i, j))
    assert {code: len(p) for code, p in places.items()} == {"d": 28, "U": 16, "L": 16, "A": 2, "a": 2}
    for code in "AaUL":
        assert centroid(places[code]) == (3.5, 3.5)
        # point symmetry, so gradients of either sign cancel
        assert sorted(places[code]) == sorted((7 - i, 7 - j) for i, j in places[code])
    assert all(code == "d" for code in rows[0] + rows[-1] + [row[0] for row in rows] + [row[-1] for row in rows])


def test_mirror_rows_are_common_centroid():
    for row, _ in layout.MIRROR_ROWS:
        assert row[0] is None and row[-1] is None
    for row, _ in layout.MIRROR_ROWS[:2] + layout.MIRROR_ROWS[4:]:
        assert row == row[::-1]
    # the two rows of M6 and M7 are point-symmetric together
    upper, lower = layout.MIRROR_ROWS[2][0], layout.MIRROR_ROWS[3][0]
    assert upper == lower[::-1]


def test_netlist_sizes_reach_the_drawing():
    devices = layout.read_netlist(layout.NETLIST)
    models = [model for _, model, _ in devices.values()]
    assert models.count("npn13G2") == 36
    assert models.count("rppd") == 13
    assert devices["XMP6"][0] == ["p6", "GC", "s6", "VDD"]
    assert devices["XR2"][2] == {"w": "1u", "l": "30.45u", "b": "21"}
    layout.check_fingers(devices)
    nodes, model, params = devices["XMP6"]
    devices["XMP6"] = (nodes, model, dict(params, w="40u"))
    with pytest.raises(SystemExit, match="XMP6"):
        layout.check_fingers(devices)
    drawn = set(layout.TRIM_RESISTORS + layout.OTHER_RESISTORS + layout.SWITCH_ROW)
    drawn |= {name for row, _ in layout.MIRROR_ROWS for name in row if name}
    assert drawn | {name for name in devices if name.startswith("XQ")} == set(devices)
