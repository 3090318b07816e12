import os
import shutil
import subprocess
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "requirements.sh"


def run(env):
    return subprocess.run(["bash", str(SCRIPT)], env=env, capture_output=True, text=True, timeout=60)


def test_missing_ngspice_is_named(tmp_path):
    # a PATH with only what bash itself needs
    for tool in ("bash", "dirname"):
        (tmp_path / tool).symlink_to(shutil.which(tool))
    done = run(dict(os.environ, PATH=str(tmp_path)))
    assert done.returncode == 1
    assert "ngspice is not installed" in done.stderr


def test_missing_kit_is_named():
    done = run(dict(os.environ, PDK_ROOT="/nokit"))
    assert done.returncode == 1
    assert "IHP SG13G2 kit is missing" in done.stderr and "/nokit" in done.stderr


def test_unset_kit_is_named():
    env = dict(os.environ)
    env.pop("PDK_ROOT", None)
    done = run(env)
    assert done.returncode == 1
    assert "PDK_ROOT is not set" in done.stderr
