# ---------------------------------------------------------- test_merge_fingers.py
# Finger merging of the extracted slice
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "tools" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def devices(lines):
    return [merge_fingers.parse_mos(line.replace(" ng=", " ng_=")) for line in lines
            if merge_fingers.parse_mos(line.replace(" ng=", " ng_="))]


def test_fingers_of_one_device_merge_with_areas_per_net():
    merged = merge_fingers.merge((CASES / "fingers.spice").read_text().splitlines(keepends=True))
    found = devices(merged)
    assert len(found) == 2
    name, nets, model, params = found[0]
    assert nets == ["D", "G", "S", "B"]
    assert merge_fingers.number(params["w"]) == pytest.approx(2e-6)
    assert params["ng_"] == "3"
    # X1 is written with S as its drain, so its as and ps belong to D
    assert merge_fingers.number(params["ad"]) == pytest.approx(0.1e-12 + 0.4e-12 + 0.5e-12)
    assert merge_fingers.number(params["as"]) == pytest.approx(0.2e-12 + 0.3e-12 + 0.6e-12)
    assert merge_fingers.number(params["pd"]) == pytest.approx(1e-6 + 4e-6 + 5e-6)
    assert merge_fingers.number(params["ps"]) == pytest.approx(2e-6 + 3e-6 + 6e-6)


def test_another_length_stays_a_device_of_its_own():
    merged = merge_fingers.merge((CASES / "fingers.spice").read_text().splitlines(keepends=True))
    name, nets, model, params = devices(merged)[1]
    assert name == "X3"
    assert params["l"] == "2u"
    assert params["ng_"] == "1"


def test_other_lines_are_kept():
    merged = merge_fingers.merge((CASES / "fingers.spice").read_text().splitlines(keepends=True))
    assert "C0 D S 1f\n" in merged
    assert merged[-1] == ".ends pair\n"


def test_missing_or_garbled_input_fails(tmp_path):
    assert merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("X0 D G S B sg13_lv_nmos ad=x pd=1u as=0.2p ps=2u w=0.5u l=1u\n")
    assert merge_fingers.main(["merge_fingers.py", str(garbled), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert merge_fingers.main(["merge_fingers.py", str(empty), str(tmp_path / "out.spice")]) == 1
