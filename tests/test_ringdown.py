import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import ringdown  # noqa: E402

STEP = 10e-9
END = 358e-6


def biquad_bandpass(f0, q, dc, amplitude=0.02, step=STEP, end=END, t_stop=ringdown.T_STOP):
    """bp of s w0/Q / (s^2 + s w0/Q + w0^2) driven by a tone that stops at a rising zero crossing.

    Before the stop the output is the steady state; after it, the exact free response from the
    state at the stop.
    """
    w0 = 2 * math.pi * f0
    a = np.array([[0.0, 1.0], [-w0 * w0, -w0 / q]])
    b = np.array([0.0, 1.0])
    c = np.array([0.0, w0 / q])
    w = 2 * math.pi * ringdown.TONE_HZ

    phasor = np.linalg.solve(1j * w * np.eye(2) - a, b) * amplitude
    time = np.arange(0.0, end + step / 2, step)
    before = time < t_stop
    out = np.empty_like(time)
    out[before] = np.imag(np.outer(np.exp(1j * w * time[before]), c @ phasor)).ravel()

    state = np.imag(phasor * np.exp(1j * w * t_stop))
    eigenvalues, vectors = np.linalg.eig(a)
    coefficients = np.linalg.solve(vectors, state)
    later = time[~before] - t_stop
    states = (vectors @ (coefficients[:, None] * np.exp(np.outer(eigenvalues, later)))).real
    out[~before] = c @ states
    return time, out + dc


@pytest.mark.parametrize("dc", [0.5 + 2e-3, 0.5 - 2e-3])
def test_offset_does_not_bias_f0(dc):
    time, bp = biquad_bandpass(250e3, 5.0, dc)
    f0, q, found_dc = ringdown.ringdown(time, bp)
    assert abs(f0 / 250e3 - 1) < 1e-3
    assert abs(q / 5.0 - 1) < 1e-2
    assert abs(found_dc - dc) < 1e-5


@pytest.mark.parametrize("f0_true", [250e3 * 1.01, 250e3 * 0.99])
def test_one_percent_shift_is_returned(f0_true):
    time, bp = biquad_bandpass(f0_true, 5.0, 0.5 + 2e-3)
    f0, _, _ = ringdown.ringdown(time, bp)
    assert abs(f0 / f0_true - 1) < 1e-3


def test_clock_kicks_at_the_crossings_are_ignored():
    time, bp = biquad_bandpass(250e3 * 1.01, 5.0, 0.5)
    for edge in np.arange(ringdown.T_STOP, time[-1], 2e-6):
        kick = (time >= edge) & (time < edge + 60e-9)
        bp[kick] += 0.5e-3
    f0, _, _ = ringdown.ringdown(time, bp)
    assert abs(f0 / (250e3 * 1.01) - 1) < 1e-3


def test_q_is_not_confused_with_its_double():
    time, bp = biquad_bandpass(250e3, 10.0, 0.5)
    _, q, _ = ringdown.ringdown(time, bp)
    assert abs(q / 10.0 - 1) < 1e-2


def test_truncated_ring_fails():
    time, bp = biquad_bandpass(250e3, 5.0, 0.5, end=348e-6)
    with pytest.raises(ringdown.MeasurementError):
        ringdown.ringdown(time, bp)


def test_waveform_starting_after_dc_window_fails():
    time, bp = biquad_bandpass(250e3, 5.0, 0.5)
    keep = time > 320e-6
    with pytest.raises(ringdown.MeasurementError):
        ringdown.ringdown(time[keep], bp[keep])


def write(path, time, value):
    path.write_text("".join(f" {t:.9e}  {v:.9e}\n" for t, v in zip(time, value)))


def test_command_prints_figures(tmp_path):
    time, bp = biquad_bandpass(250e3 * 1.02, 5.0, 0.5)
    write(tmp_path / "ringdown.txt", time, bp)
    (tmp_path / "run.log").write_text("Circuit: digshade calibration\ndone_us = 246\n")
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "ringdown.py")],
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert abs(float(figures["f0_err_pct"]) - 2.0) < 0.1
    assert abs(float(figures["f0_khz"]) - 255.0) < 0.25


def test_command_refuses_a_transient_operating_point(tmp_path):
    time, bp = biquad_bandpass(250e3, 5.0, 0.5)
    write(tmp_path / "ringdown.txt", time, bp)
    (tmp_path / "run.log").write_text("Note: Transient op started\nNote: Transient op finished successfully\n")
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "ringdown.py")],
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "f0_err_pct" not in result.stdout


def test_garbled_line_fails(tmp_path):
    time, bp = biquad_bandpass(250e3, 5.0, 0.5)
    write(tmp_path / "ringdown.txt", time, bp)
    with open(tmp_path / "ringdown.txt", "a") as handle:
        handle.write(" 3.58e-04 nan?\n")
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "ringdown.py"),
                             str(tmp_path / "ringdown.txt")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "f0_err_pct" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "ringdown.py"),
                             str(tmp_path / "absent.txt")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "f0_err_pct" not in result.stdout
