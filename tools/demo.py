#!/usr/bin/env python3
"""The filter alone at typical (tt, 1.2 V, 27 C, the code that the trim search picks): AC response to a PNG."""

import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from asclowpass import measure  # noqa: E402

# Both MOS libraries are loaded, because EN and TRIM are decoded on sg13_hv devices.
DECK = """* asclowpass demo: differential response at typical, at the picked code
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.temp 27
.include {root}/ip/asclowpass.spice
.include {root}/benches/fixture.spice
.option method=gear reltol=1e-4
vp inp_src mid dc 0 ac 0.5
vn inn_src mid dc 0 ac -0.5
.control
set wr_vecnames
set wr_singlescale
.include {root}/benches/pick_code.ctl
ac dec 40 10 100k
wrdata demo.dat v(outp,outn)
.endc
.end
"""


def main(argv):
    folder = Path(argv[0] if argv else "build/demo").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "demo.sp").write_text(DECK.format(root=ROOT))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / "tools" / "ngspice"))
    done = subprocess.run(["ngspice", "-b", "demo.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=900)
    (folder / "demo.log").write_text(done.stdout + done.stderr)
    if done.returncode or not (folder / "demo.dat").exists():
        sys.exit(f"ngspice failed; see {folder / 'demo.log'}")

    picked = re.search(r"^code = (\d+)$", done.stdout, re.MULTILINE)
    if not picked:
        sys.exit(f"the trim search printed no code; see {folder / 'demo.log'}")
    code = int(picked.group(1))

    table = measure.read_table(folder / "demo.dat")
    freq, response = table["frequency"], table["v(outp,outn)"]
    cutoff = measure.f3db(freq, response)
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.semilogx(freq, 20 * np.log10(np.abs(response)), color="tab:blue")
    axis.axvline(cutoff, color="gray", linestyle=":")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title(f"tt, 1.2 V, 27 C, code {code} (schematic): f-3dB = {cutoff:.0f} Hz", fontsize=10)
    axis.set_ylim(-80, 10)
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "response.png")
    print(f"code = {code}")
    print(f"f3db_hz = {cutoff:.1f}")
    print(f"wrote {folder / 'response.png'}")


if __name__ == "__main__":
    main(sys.argv[1:])
