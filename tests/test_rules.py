# ------------------------------------------------------------ test_rules.py
# LU.b and wide-metal spacing scripts on small drawn layouts
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import make_layouts as draw  # noqa: E402

from make_layouts import METAL1, METAL2, METAL3, TOPMETAL2  # noqa: E402

TOOLS = Path(__file__).parent.parent / "tools"


def run(script, gds):
    done = subprocess.run([sys.executable, str(TOOLS / script), str(gds)],
                          capture_output=True, text=True, check=False)
    return done.returncode, done.stdout + done.stderr


def count(output, label):
    lines = [line for line in output.splitlines() if line.startswith(label)]
    assert len(lines) == 1, output
    return int(lines[0].split(":")[1])


# ------------------------------------------------------------------- LU.b

def test_tie_at_19_um_passes(tmp_path):
    status, output = run("latchup.py", draw.nplus_from_tie(tmp_path / "a.gds", 19.0))
    assert status == 0
    assert count(output, "LU.b violations") == 0


def test_tie_at_21_um_fails(tmp_path):
    status, output = run("latchup.py", draw.nplus_from_tie(tmp_path / "a.gds", 21.0))
    assert status == 1
    assert count(output, "LU.b violations") == 1


def test_only_the_far_part_of_a_long_area_counts(tmp_path):
    assert run("latchup.py", draw.long_nplus(tmp_path / "a.gds", 19.0))[0] == 0
    assert run("latchup.py", draw.long_nplus(tmp_path / "b.gds", 21.0))[0] == 1


def test_tie_without_contact_is_no_tie(tmp_path):
    status, output = run("latchup.py", draw.nplus_from_tie(tmp_path / "a.gds", 5.0, contacted=False))
    assert status == 1
    assert count(output, "LU.b violations") == 1


def test_nplus_in_a_well_is_not_counted(tmp_path):
    assert run("latchup.py", draw.nplus_in_well(tmp_path / "a.gds", 30.0))[0] == 0


def test_latchup_fails_on_garbled_and_missing_input(tmp_path):
    assert run("latchup.py", draw.garbled(tmp_path / "a.gds"))[0] == 2
    assert run("latchup.py", tmp_path / "missing.gds")[0] == 2


# ------------------------------------------------------- wide-metal spacing

@pytest.mark.parametrize("layer, width, space, run_um, expected", [
    (METAL1, 0.5, 0.23, 2.0, 0),
    (METAL1, 0.5, 0.21, 2.0, 1),
    (METAL1, 0.5, 0.21, 0.9, 0),
    (METAL1, 0.3, 0.19, 2.0, 0),
    (METAL2, 0.5, 0.25, 2.0, 0),
    (METAL2, 0.5, 0.23, 2.0, 1),
    (METAL3, 11.0, 0.61, 11.0, 0),
    (METAL3, 11.0, 0.5, 11.0, 1),
    (METAL3, 11.0, 0.5, 9.0, 0),
    (TOPMETAL2, 6.0, 5.2, 60.0, 0),
    (TOPMETAL2, 6.0, 4.5, 60.0, 1),
    (TOPMETAL2, 6.0, 4.5, 40.0, 0),
])
def test_wide_line_spacing(tmp_path, layer, width, space, run_um, expected):
    gds = draw.wide_pair(tmp_path / "a.gds", layer, width, space, run_um)
    status, output = run("widespace.py", gds)
    assert count(output, "wide-metal spacing violations") == expected
    assert status == (1 if expected else 0)


def test_widespace_fails_on_garbled_and_empty_input(tmp_path):
    assert run("widespace.py", draw.garbled(tmp_path / "a.gds"))[0] == 2
    assert run("widespace.py", draw.no_metal(tmp_path / "b.gds"))[0] == 2
    assert run("widespace.py", tmp_path / "missing.gds")[0] == 2
