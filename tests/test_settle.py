import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import settle  # noqa: E402

TIME = np.linspace(0, 60e-6, 6001)


def exponential(start, tau, release=settle.T_RELEASE):
    """Error that is start volts at release and decays with tau."""
    return np.where(TIME < release, start, start * np.exp(-(TIME - release) / tau))


def test_exponential_known_answer():
    tau = 2e-6
    expected = tau * math.log(0.1 / settle.BAND)
    assert settle.settle_time(TIME, exponential(0.1, tau)) == pytest.approx(expected, rel=1e-3)


def test_negative_error_counts():
    tau = 2e-6
    expected = tau * math.log(0.1 / settle.BAND)
    assert settle.settle_time(TIME, exponential(-0.1, tau)) == pytest.approx(expected, rel=1e-3)


def test_worst_node_in_both_orders():
    fast, slow = exponential(0.1, 1e-6), exponential(0.1, 3e-6)
    for errors in ({"fast": fast, "slow": slow}, {"slow": slow, "fast": fast}):
        name, value = settle.worst(TIME, errors)
        assert name == "slow"
        assert value == pytest.approx(3e-6 * math.log(0.1 / settle.BAND), rel=1e-3)


def test_late_excursion_is_caught():
    error = exponential(0.1, 1e-6)
    error[(TIME > 40e-6) & (TIME < 41e-6)] = 5e-3
    assert settle.settle_time(TIME, error) > 35e-6


def test_never_settling_fails():
    with pytest.raises(settle.MeasurementError):
        settle.settle_time(TIME, exponential(0.1, 30e-6))


def write(path, columns):
    header = "time " + " ".join(columns)
    rows = [f"{t:.6e} " + " ".join(f"{value[i]:.6e}" for value in columns.values()) for i, t in enumerate(TIME)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def run(*paths):
    return subprocess.run([sys.executable, str(ROOT / "bench" / "settle.py"), *map(str, paths)],
                          capture_output=True, text=True)


def test_command_prints_worst(tmp_path):
    write(tmp_path / "settle.txt", {"a": exponential(0.1, 1e-6), "b": exponential(0.05, 2e-6)})
    result = run(tmp_path / "settle.txt")
    assert result.returncode == 0, result.stderr
    value = float(result.stdout.split("settle_us = ")[1])
    assert value == pytest.approx(2 * math.log(0.05 / settle.BAND), rel=1e-3)


def test_slower_run_wins_in_both_orders(tmp_path):
    write(tmp_path / "one.txt", {"a": exponential(0.1, 1e-6)})
    write(tmp_path / "two.txt", {"a": exponential(0.1, 4e-6)})
    for order in (("one.txt", "two.txt"), ("two.txt", "one.txt")):
        result = run(*(tmp_path / name for name in order))
        assert result.returncode == 0, result.stderr
        value = float(result.stdout.split("settle_us = ")[1])
        assert value == pytest.approx(4 * math.log(0.1 / settle.BAND), rel=1e-3)


def test_default_runs_must_both_exist(tmp_path):
    write(tmp_path / "settle_code32.txt", {"a": exponential(0.1, 1e-6)})
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "settle.py")],
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode != 0 and "settle_us" not in result.stdout


def test_garbled_file_fails(tmp_path):
    write(tmp_path / "settle.txt", {"a": exponential(0.1, 1e-6)})
    with open(tmp_path / "settle.txt", "a") as handle:
        handle.write("6.1e-05 oops\n")
    result = run(tmp_path / "settle.txt")
    assert result.returncode != 0 and "settle_us" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.txt")
    assert result.returncode != 0 and "settle_us" not in result.stdout
