import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).parents[1] / "tools" / "noise_split.py"


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, timeout=60)


def shares(stdout):
    """device -> (share %, flicker %) from the device table."""
    found = {}
    for line in stdout.split("device")[-1].splitlines()[1:]:
        words = line.split()
        if len(words) == 4:
            found[words[0]] = (float(words[2]), float(words[3]))
    return found


# total 5 uV: xq1 3 uV (flicker 1.8 uV, listed twice, once as zero, white 2.4 uV),
# xq2 4 uV from its unsuffixed line alone, so the shares are 36% and 64%
SPLIT = """onoise_total = 5e-06
onoise_total_n.xdut.xg1.xq1.nsg13_lv_pmos = 9e-06
onoise_total_n.xdut.xg1.xq1.nsg13_lv_pmos_flicker = 0
onoise_total_n.xdut.xg1.xq1.nsg13_lv_pmos_flicker = 1.8e-06
onoise_total_n.xdut.xg1.xq1.nsg13_lv_pmos_idid = 2.4e-06
onoise_total_r.xdut.xg1.xq2.nsg13_lv_nmos = 4e-06
"""


def test_shares(tmp_path):
    path = tmp_path / "noise_split.txt"
    path.write_text(SPLIT)
    result = run(path)
    assert result.returncode == 0, result.stderr
    found = shares(result.stdout)
    assert found["xdut.xg1.xq1"] == (36.0, 13.0)
    assert found["xdut.xg1.xq2"] == (64.0, 0.0)
    assert "add up to 100.0%" in result.stdout
    # the larger share is listed first
    assert result.stdout.index("xdut.xg1.xq2 ") < result.stdout.index("xdut.xg1.xq1 ")


def test_missing_total(tmp_path):
    path = tmp_path / "noise_split.txt"
    path.write_text(SPLIT.replace("onoise_total = 5e-06\n", ""))
    result = run(path)
    assert result.returncode != 0
    assert "no onoise_total" in result.stderr


def test_no_devices(tmp_path):
    path = tmp_path / "noise_split.txt"
    path.write_text("onoise_total = 5e-06\nsomething else = 1\n")
    result = run(path)
    assert result.returncode != 0
    assert "no device contributions" in result.stderr


def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.txt")
    assert result.returncode != 0
