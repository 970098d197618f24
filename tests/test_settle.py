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
FINAL = 0.45


def approach(start, tau, final=FINAL, release=settle.T_RELEASE):
    """Node that starts `start` volts away from its final value at release and decays with tau."""
    offset = np.where(TIME < release, start, start * np.exp(-(TIME - release) / tau))
    return final + offset


def expected(start, tau):
    return tau * math.log(abs(start) / settle.BAND)


def test_known_answer_against_the_final_value():
    assert settle.settle_time(TIME, approach(0.1, 2e-6)) == pytest.approx(expected(0.1, 2e-6), rel=1e-3)


def test_final_value_is_the_reference_not_zero():
    # a node that sits still at 0.45 V has settled, whatever its distance from 0 V
    assert settle.settle_time(TIME, np.full_like(TIME, FINAL)) == 0.0


def test_negative_error_counts():
    assert settle.settle_time(TIME, approach(-0.1, 2e-6)) == pytest.approx(expected(0.1, 2e-6), rel=1e-3)


def test_late_drift_is_measured_to_the_end_value():
    # a slow drift of 5 mV over the run stays outside the band until late in it
    drift = FINAL + 5e-3 * (1 - TIME / TIME[-1])
    assert settle.settle_time(TIME, drift) == pytest.approx(0.6 * 60e-6 - settle.T_RELEASE, rel=1e-3)


def test_worst_node_in_both_orders():
    fast, slow = approach(0.1, 1e-6), approach(0.1, 3e-6, final=0.3)
    for nodes in ({"fast": fast, "slow": slow}, {"slow": slow, "fast": fast}):
        name, value = settle.worst(TIME, nodes)
        assert name == "slow"
        assert value == pytest.approx(expected(0.1, 3e-6), rel=1e-3)


def test_late_excursion_is_caught():
    voltage = approach(0.1, 1e-6)
    voltage[(TIME > 40e-6) & (TIME < 41e-6)] += 5e-3
    assert settle.settle_time(TIME, voltage) > 35e-6


def test_short_run_fails():
    short = TIME < 30e-6
    with pytest.raises(settle.MeasurementError):
        settle.settle_time(TIME[short], approach(0.1, 1e-6)[short])


def write(path, columns, time=TIME):
    header = "time " + " ".join(columns)
    rows = [f"{t:.6e} " + " ".join(f"{value[i]:.6e}" for value in columns.values()) for i, t in enumerate(time)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def run(*paths):
    return subprocess.run([sys.executable, str(ROOT / "bench" / "settle.py"), *map(str, paths)],
                          capture_output=True, text=True)


def test_command_prints_worst(tmp_path):
    write(tmp_path / "settle.txt", {"a": approach(0.1, 1e-6), "b": approach(0.05, 2e-6, final=0.6)})
    result = run(tmp_path / "settle.txt")
    assert result.returncode == 0, result.stderr
    value = float(result.stdout.split("settle_us = ")[1])
    assert value == pytest.approx(expected(0.05, 2e-6) * 1e6, rel=1e-3)


def test_slower_run_wins_in_both_orders(tmp_path):
    write(tmp_path / "one.txt", {"a": approach(0.1, 1e-6)})
    write(tmp_path / "two.txt", {"a": approach(0.1, 4e-6)})
    for order in (("one.txt", "two.txt"), ("two.txt", "one.txt")):
        result = run(*(tmp_path / name for name in order))
        assert result.returncode == 0, result.stderr
        value = float(result.stdout.split("settle_us = ")[1])
        assert value == pytest.approx(expected(0.1, 4e-6) * 1e6, rel=1e-3)


def test_default_runs_must_both_exist(tmp_path):
    write(tmp_path / "settle_code32.txt", {"a": approach(0.1, 1e-6)})
    (tmp_path / "run.log").write_text("tran done\n")
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "settle.py")],
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode != 0 and "settle_us" not in result.stdout


def test_garbled_file_fails(tmp_path):
    write(tmp_path / "settle.txt", {"a": approach(0.1, 1e-6)})
    with open(tmp_path / "settle.txt", "a") as handle:
        handle.write("6.1e-05 oops\n")
    result = run(tmp_path / "settle.txt")
    assert result.returncode != 0 and "settle_us" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.txt")
    assert result.returncode != 0 and "settle_us" not in result.stdout
