import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / "scripts" / "merge_fingers.py"
spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def fields(line):
    return dict(word.split("=") for word in line.split() if "=" in word)


def test_flipped_fingers_merge_with_their_areas_on_the_right_nets():
    lines = [
        "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=8 w=5 l=0.15",
        "X2 b g a vss sky130_fd_pr__nfet_01v8 ad=5 pd=12 as=7 ps=16 w=5 l=0.15",
        "C1 a b 1f",
    ]
    merged = merge_fingers.merge(lines)
    assert len(merged) == 2 and merged[1] == "C1 a b 1f"
    values = fields(merged[0])
    assert merged[0].split()[1:5] == ["a", "g", "b", "vss"]
    assert values["m"] == "2"
    # net a holds 1 (X1 drain) + 7 (X2 source), net b holds 3 + 5
    assert float(values["ad"]) == pytest.approx(4.0) and float(values["as"]) == pytest.approx(4.0)
    assert float(values["pd"]) == pytest.approx(10.0) and float(values["ps"]) == pytest.approx(10.0)


def test_unequal_areas_in_both_orders():
    first = "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=2 pd=1 as=6 ps=1 w=1 l=0.15"
    second = "X2 a g b vss sky130_fd_pr__nfet_01v8 ad=4 pd=1 as=10 ps=1 w=1 l=0.15"
    for lines in ([first, second], [second, first]):
        values = fields(merge_fingers.merge(lines)[0])
        assert float(values["ad"]) == pytest.approx(3.0) and float(values["as"]) == pytest.approx(8.0)


def test_different_gate_or_size_stays_apart():
    lines = [
        "X1 a g1 b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15",
        "X2 a g2 b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15",
        "X3 a g1 b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=0.15",
    ]
    assert len(merge_fingers.merge(lines)) == 3


def test_units_are_read():
    line = "X1 v g v v sky130_fd_pr__pfet_01v8 ad=0.5 pd=1.5k as=0.5 ps=1.5k w=5 l=0.5"
    values = fields(merge_fingers.merge([line])[0])
    assert float(values["pd"]) == pytest.approx(1500)


def test_unknown_field_fails():
    with pytest.raises(ValueError, match="unexpected field"):
        merge_fingers.merge(["X1 a g b vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nrd=0.1"])
