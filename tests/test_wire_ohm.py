import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from wire_ohm import WireError, segment_parts, segment_wires  # noqa: E402

LADDER = ROOT / "tests" / "cases" / "wire_ohm_ladder.spice"


def variant(tmp_path, text):
    path = tmp_path / "ladder.spice"
    path.write_text(text)
    return path


def test_parts_of_each_segment():
    parts = segment_parts(LADDER, segments=2)
    assert parts[1] == pytest.approx((0.2, 0.3, 0.1))
    assert parts[2] == pytest.approx((0.4, 0.6, 0.25))


def test_wire_is_the_sum_of_the_parts():
    assert segment_wires(LADDER, segments=2) == pytest.approx({1: 0.6, 2: 1.25})


def test_read_out_on_the_current_path_fails(tmp_path):
    # a second switch on tap 1 beside the head of segment 2 is read where the current still flows
    text = LADDER.read_text().replace(".ends", "xsw1b col en1 seg2_low vssa sg13_lv_nmos w=0.6u l=0.25u\n.ends")
    with pytest.raises(WireError, match="past its read-out"):
        segment_wires(variant(tmp_path, text), segments=2)


def test_netlist_without_wire_fails(tmp_path):
    text = "\n".join(line for line in LADDER.read_text().splitlines() if not line.startswith("r"))
    with pytest.raises(WireError, match="no wire resistor"):
        segment_wires(variant(tmp_path, text), segments=2)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(WireError, match="missing"):
        segment_wires(tmp_path / "none.spice", segments=2)


def test_missing_tap_fails():
    with pytest.raises(WireError, match="taps"):
        segment_wires(LADDER, segments=3)
