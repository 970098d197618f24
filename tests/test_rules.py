import os
import subprocess
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import rules  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "rules.py")


def write_gds(path, shapes):
    """shapes: (layer, datatype, x1, y1, x2, y2) in um"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, datatype, x1, y1, x2, y2 in shapes:
        index = layout.layer(layer, datatype)
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def found(path):
    return rules.check(path)[0]


# LU.b

def nmos_and_tie(gap):
    # N+ active from x = 0 to 2 um, a p+ tie whose near edge lies gap um beyond x = 2
    return [(1, 0, 0, 0, 2, 2), (1, 0, 2 + gap, 0, 3 + gap, 2), (14, 0, 1.8 + gap, -0.2, 3.2 + gap, 2.2)]


def test_lu_b_tie_within_reach(tmp_path):
    assert found(write_gds(tmp_path / "a.gds", nmos_and_tie(17.5))) == []


def test_lu_b_tie_too_far(tmp_path):
    hits = found(write_gds(tmp_path / "a.gds", nmos_and_tie(19.0)))
    assert [rule for rule, _ in hits] == ["LU.b"]
    # the tie's edge is at x = 21, so only x < 1 lies beyond 20 um
    assert hits[0][1].width() == pytest.approx(1000, abs=5)


def test_lu_b_active_in_nwell_is_not_n_plus_outside(tmp_path):
    shapes = nmos_and_tie(30.0) + [(31, 0, -1, -1, 3, 3)]
    assert found(write_gds(tmp_path / "a.gds", shapes)) == []


def test_lu_b_no_tie_at_all(tmp_path):
    hits = found(write_gds(tmp_path / "a.gds", [(1, 0, 0, 0, 2, 2)]))
    assert [rule for rule, _ in hits] == ["LU.b"]


# wide-metal spacing

def two_lines(layer, left_width, right_width, space, run):
    return [(layer, 0, 0, 0, left_width, run), (layer, 0, left_width + space, 0, left_width + space + right_width, run)]


@pytest.mark.parametrize("widths", [(0.5, 0.2), (0.2, 0.5)])
def test_metal1_wide_beside_narrow_too_close(tmp_path, widths):
    hits = found(write_gds(tmp_path / "a.gds", two_lines(8, *widths, 0.2, 2.0)))
    assert len(hits) == 1 and hits[0][0].startswith("Metal1 space 0.22")


@pytest.mark.parametrize("widths", [(0.5, 0.2), (0.2, 0.5)])
def test_metal1_wide_beside_narrow_at_rule(tmp_path, widths):
    assert found(write_gds(tmp_path / "a.gds", two_lines(8, *widths, 0.22, 2.0))) == []


def test_metal1_short_run_is_not_checked(tmp_path):
    assert found(write_gds(tmp_path / "a.gds", two_lines(8, 0.5, 0.2, 0.2, 0.9))) == []


def test_metal1_two_narrow_lines_are_not_wide(tmp_path):
    assert found(write_gds(tmp_path / "a.gds", two_lines(8, 0.3, 0.3, 0.2, 5.0))) == []


def test_metal2_threshold_differs_from_metal1(tmp_path):
    # 0.35 um is wide on Metal1 but not on Metal2
    assert found(write_gds(tmp_path / "a.gds", two_lines(10, 0.35, 0.2, 0.22, 2.0))) == []
    hits = found(write_gds(tmp_path / "b.gds", two_lines(10, 0.45, 0.2, 0.22, 2.0)))
    assert len(hits) == 1 and hits[0][0].startswith("Metal2 space 0.24")


@pytest.mark.parametrize("widths", [(12.0, 0.2), (0.2, 12.0)])
def test_metal3_very_wide_needs_0u6(tmp_path, widths):
    hits = found(write_gds(tmp_path / "a.gds", two_lines(30, *widths, 0.5, 12.0)))
    assert [rule for rule, _ in hits] == ["Metal3 space 0.6 beside width over 10.0"]
    assert found(write_gds(tmp_path / "b.gds", two_lines(30, *widths, 0.6, 12.0))) == []


def test_topmetal2_wide_long_run(tmp_path):
    hits = found(write_gds(tmp_path / "a.gds", two_lines(134, 6.0, 2.0, 4.0, 60.0)))
    assert len(hits) == 1 and hits[0][0].startswith("TopMetal2 space 5.0")
    assert found(write_gds(tmp_path / "b.gds", two_lines(134, 6.0, 2.0, 4.0, 40.0))) == []
    assert found(write_gds(tmp_path / "c.gds", two_lines(134, 6.0, 2.0, 5.0, 60.0))) == []


# inputs that must fail

def run_script(path):
    return subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)


def test_script_passes_clean_case(tmp_path):
    result = run_script(write_gds(tmp_path / "a.gds", nmos_and_tie(5.0)))
    assert result.returncode == 0 and result.stdout.strip().endswith("rules: PASS")


def test_script_fails_on_violation(tmp_path):
    result = run_script(write_gds(tmp_path / "a.gds", two_lines(8, 0.5, 0.2, 0.2, 2.0)))
    assert result.returncode == 1 and "rules: FAIL" in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_script(str(tmp_path / "absent.gds"))
    assert result.returncode == 2 and "FAIL" in result.stdout


def test_unreadable_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is no stream")
    result = run_script(str(garbled))
    assert result.returncode == 2 and "FAIL" in result.stdout


def test_empty_cell_fails(tmp_path):
    result = run_script(write_gds(tmp_path / "a.gds", []))
    assert result.returncode == 2 and "FAIL" in result.stdout
