import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import noise_shares  # noqa: E402

# the layout of ngspice's print of the integrated noise plot, with made-up values: two devices in
# ddta1 (3 and 4 uV), one in ddta2 (12 uV), the source resistor (0 V) and their components
TEXT = """inoise_total = 1.3e-05
inoise_total_n.xdut.xfilter.xddta1.xm1.nsg13_lv_nmos = 3e-06
inoise_total_n.xdut.xfilter.xddta1.xm1.nsg13_lv_nmos_flicker = 2e-06
inoise_total_n.xdut.xfilter.xddta1.xm1.nsg13_lv_nmos_idid = 2.2e-06
inoise_total_n.xdut.xfilter.xddta1.xm2.nsg13_lv_nmos = 4e-06
inoise_total_n.xdut.xfilter.xddta1.xm2.nsg13_lv_nmos_idid = 4e-06
inoise_total_n.xdut.xfilter.xddta2.xr1.nr1 = 1.2e-05
inoise_total_n.xdut.xfilter.xddta2.xr1.nr1_body thermal noise = 1.2e-05
inoise_total_rsrc = 0.0
inoise_total_rsrc_thermal = 0.0
onoise_total = 1.0e-04
"""


def test_known_shares(tmp_path):
    (tmp_path / "n.txt").write_text(TEXT)
    total, devices = noise_shares.read_totals(tmp_path / "n.txt")
    assert total == pytest.approx(13e-6)
    found = noise_shares.shares(devices)
    assert found["xddta1"] == pytest.approx(100 * 25 / 169)
    assert found["xddta2"] == pytest.approx(100 * 144 / 169)


def test_components_are_not_counted_twice(tmp_path):
    (tmp_path / "n.txt").write_text(TEXT.replace("inoise_total = 1.3e-05", "inoise_total = 2.0e-05"))
    with pytest.raises(noise_shares.MeasurementError):
        noise_shares.read_totals(tmp_path / "n.txt")


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "bench" / "noise_shares.py"), str(path)],
                          capture_output=True, text=True)


def test_command_orders_by_share(tmp_path):
    (tmp_path / "n.txt").write_text(TEXT)
    result = run(tmp_path / "n.txt")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith("noise_share_xddta2_pct = 85.2")
    assert lines[1].startswith("noise_share_xddta1_pct = 14.7")


def test_garbled_value_fails(tmp_path):
    (tmp_path / "n.txt").write_text(TEXT.replace("= 4e-06\n", "= four\n", 1))
    result = run(tmp_path / "n.txt")
    assert result.returncode != 0 and "noise_share" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.txt")
    assert result.returncode != 0 and "noise_share" not in result.stdout
