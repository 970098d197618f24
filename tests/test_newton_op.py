import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import newton_op  # noqa: E402

NEWTON = """Circuit: digshade filter
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
dc_offset_mv = 6.7
"""

FALLBACK = """Circuit: digshade filter
Warning: Dynamic gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
dc_offset_mv = 390
"""


def test_newton_solution_passes(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(NEWTON)
    newton_op.check_log(log)


def test_fallback_fails_and_names_the_line(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(FALLBACK)
    with pytest.raises(newton_op.FallbackError, match=r"run.log:5:"):
        newton_op.check_log(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(newton_op.FallbackError, match="cannot read"):
        newton_op.check_log(tmp_path / "run.log")


def test_empty_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("\n\n")
    with pytest.raises(newton_op.FallbackError, match="empty"):
        newton_op.check_log(log)


def test_command_exit_codes(tmp_path):
    script = ROOT / "bench" / "newton_op.py"
    (tmp_path / "run.log").write_text(NEWTON)
    good = subprocess.run([sys.executable, script], env={"SIGNOFF_DIR": str(tmp_path)})
    assert good.returncode == 0
    (tmp_path / "run.log").write_text(FALLBACK)
    bad = subprocess.run([sys.executable, script], env={"SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True)
    assert bad.returncode == 1
    assert "Transient op started" in bad.stderr
    unset = subprocess.run([sys.executable, script], env={}, capture_output=True, text=True)
    assert unset.returncode == 1
