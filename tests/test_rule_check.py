import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rule_check.py"
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import rule_layouts as cases  # noqa: E402


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def verdict(tmp_path, draw):
    result = run(cases.write(tmp_path / "case.gds", draw))
    return result.returncode, result.stdout + result.stderr


# LU.b
@pytest.mark.parametrize("distance, code", [(19.5, 0), (20.5, 1)])
def test_latch_up_distance(tmp_path, distance, code):
    returncode, text = verdict(tmp_path, cases.n_plus_at(distance))
    assert returncode == code, text
    assert ("LU.b:" in text) == bool(code)


def test_latch_up_counts_every_part_of_an_area(tmp_path):
    returncode, text = verdict(tmp_path, cases.n_plus_at(25.0, length=24.0))
    assert returncode == 1 and "LU.b:" in text, text


def test_latch_up_skips_n_plus_in_a_well(tmp_path):
    returncode, text = verdict(tmp_path, cases.n_plus_in_well(40.0))
    assert returncode == 0, text


def test_latch_up_needs_a_contacted_tie(tmp_path):
    returncode, text = verdict(tmp_path, cases.uncontacted_tie(5.0))
    assert returncode == 1 and "no substrate tie" in text, text


# WIDE-LINE SPACING
WIDE_CASES = [
    # layer, width, space, run, rule or None
    (cases.METAL1, 0.40, 0.20, 5.0, "M1.e"),
    (cases.METAL1, 0.40, 0.24, 5.0, None),
    (cases.METAL1, 0.30, 0.20, 5.0, None),       # not wider than 0.3 um
    (cases.METAL1, 0.40, 0.20, 0.9, None),       # run not above 1 um
    (cases.METAL1, 0.40, 0.20, 1.2, "M1.e"),
    (cases.METAL2, 0.50, 0.23, 5.0, "Mn.e"),
    (cases.METAL2, 0.50, 0.25, 5.0, None),
    (cases.METAL2, 0.39, 0.22, 5.0, None),       # not wider than 0.39 um
    (cases.METAL3, 12.0, 0.50, 12.0, "Mn.f"),
    (cases.METAL3, 12.0, 0.65, 12.0, None),
    (cases.METAL3, 12.0, 0.50, 9.0, None),       # run under 10 um: 0.24 um applies
    (cases.METAL1, 12.0, 0.50, 12.0, "M1.f"),
    (cases.TOPMETAL2, 6.0, 4.5, 60.0, "TM2.bR"),
    (cases.TOPMETAL2, 6.0, 5.5, 60.0, None),
    (cases.TOPMETAL2, 6.0, 4.5, 40.0, None),     # run not above 50 um
    (cases.TOPMETAL2, 4.0, 4.5, 60.0, None),     # not wider than 5 um
]


@pytest.mark.parametrize("layer, width, space, run, rule", WIDE_CASES)
def test_wide_line_spacing(tmp_path, layer, width, space, run, rule):
    other = 2.0 if layer == cases.TOPMETAL2 else 0.2
    returncode, text = verdict(tmp_path, cases.parallel_lines(layer, width, space, run, other_width=other))
    if rule:
        assert returncode == 1 and f"{rule}:" in text, text
    else:
        assert returncode == 0, text


def test_short_neighbour_limits_the_run(tmp_path):
    returncode, text = verdict(tmp_path, cases.parallel_lines(cases.METAL2, 0.5, 0.22, 5.0, other_length=0.8))
    assert returncode == 0, text


def test_notch_in_one_polygon(tmp_path):
    returncode, text = verdict(tmp_path, cases.notch(cases.METAL2, 0.5, 0.22, 3.0))
    assert returncode == 1 and "Mn.e" in text, text


def test_metal_between_lines_is_no_space(tmp_path):
    def draw(cell):
        cases.parallel_lines(cases.METAL1, 0.4, 0.2, 5.0)(cell)
        cases.box(cell, cases.METAL1, 0.0, 0.4, 5.0, 0.6)
    returncode, text = verdict(tmp_path, draw)
    assert returncode == 0, text


# UNREADABLE INPUT
def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0 and "no such file" in result.stderr


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "broken.gds"
    path.write_bytes(b"this is no GDS stream\n" * 10)
    result = run(path)
    assert result.returncode != 0 and "not a readable GDS" in result.stderr


def test_drawn_core_passes():
    gds = ROOT / "build" / "gds" / "tia_core.gds"
    if not gds.exists():
        pytest.skip("build/gds/tia_core.gds is built by make layout")
    result = run(gds)
    assert result.returncode == 0, result.stdout + result.stderr
