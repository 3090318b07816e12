#!/usr/bin/env python3
"""Transistor sweeps of the whole filter at the corners, as figures and tables for the datasheet."""

import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from asclowpass import measure, post  # noqa: E402
import records  # noqa: E402

CONFIG = Path("signoff/asclowpass.toml")
CORNERS = ["tt", "ss", "ff", "ss_bcs", "ff_wcs"]
STARTUP_CORNERS = ["tt", "ss", "ff"]
CODES = list(range(16))
TEMPERATURES = [0, 10, 20, 27, 30, 40, 50, 60, 70]
WINDOW_HZ = (950.0, 1050.0)
AGREEMENT = 0.002

TEMPCO_BENCH = """
[[bench]]
name = "tempco"
deck = "benches/tempco.sp"
may_fail = ["f_search"]
"""

# colour by process, dashed where the passives cross it
STYLE = {
    "tt": dict(color="black", linestyle="-"),
    "ss": dict(color="tab:blue", linestyle="-"),
    "ff": dict(color="tab:red", linestyle="-"),
    "ss_bcs": dict(color="tab:blue", linestyle="--"),
    "ff_wcs": dict(color="tab:red", linestyle="--"),
}
SOURCE = "transistor runs of the schematic with the extracted OTA, from make sweeps"

HEADER = re.compile(r"^\* run at \w+, ([-\d.]+) V, ([-\d.]+) C")
CODE = re.compile(r"(?m)^code = (\d+)\s*$")
FIGURES = re.compile(r"\w+ = \S+")
FIGURE_LIST = re.compile(r"\w+=\S+(, \w+=\S+)*")
SUPPLY_CURRENT = re.compile(r"(?m)^idd_(\d+)c_na = (\S+)\s*$")


class SweepError(Exception):
    pass


@dataclass
class Run:
    corner: str
    vdd: float
    temp: float
    code: int
    folder: Path


def read_run(folder):
    # the deck's first line names the process, not the corner, so the folder gives the corner
    corners = [name for name in CORNERS if folder.name == name or folder.name.startswith(name + "_")]
    if not corners:
        raise SweepError(f"{folder}: no known corner")
    header = (folder / "run.sp").read_text().splitlines()[0]
    found = HEADER.match(header)
    if not found:
        raise SweepError(f"{folder / 'run.sp'}: no supply and temperature in its first line ({header})")
    codes = CODE.findall((folder / "run.log").read_text())
    if len(codes) != 1:
        raise SweepError(f"{folder / 'run.log'}: {len(codes)} code lines where one was expected")
    return Run(max(corners, key=len), float(found[1]), float(found[2]), int(codes[0]), folder)


def simulate(config, bench, corners, out, jobs, at=()):
    command = ["signoff", "sim", str(config), bench, "--corner", ",".join(corners), "--samples", "0",
               "-j", str(jobs), "--out", str(out)]
    for item in at:
        command += ["--at", item]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = ROOT / out.parent / f"{out.name}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(done.stdout + done.stderr)

    # signoff exits 1 when a row is missed, which a code sweep always does, so each run is
    # judged by its own line, which holds either figures or the reason it gave none
    if done.returncode not in (0, 1):
        raise SweepError(f"signoff sim exited {done.returncode}, see {log}")
    failed = []
    for line in done.stdout.splitlines():
        if line.startswith(bench + " "):
            if not FIGURE_LIST.fullmatch(line.partition(": ")[2]):
                failed.append(line)
        elif line.startswith("row ") and "not measured" in line:
            failed.append(line)
    if failed:
        raise SweepError("failed runs:\n" + "\n".join(failed))
    for line in done.stdout.splitlines():
        if line.startswith("row ") and ", missed" in line:
            print(f"  {line}")

    folders = sorted(path for path in (ROOT / out / "spec" / bench).iterdir() if path.is_dir())
    return [read_run(folder) for folder in folders]


def tempco_config(out):
    # The tempco bench has no entry in the sign-off configuration yet, so it runs from a copy
    # that adds one. Once the entry is there, the configuration itself is used.
    text = (ROOT / CONFIG).read_text()
    if 'deck = "benches/tempco.sp"' in text:
        return CONFIG
    scratch = out / "asclowpass.toml"
    (ROOT / scratch).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / scratch).write_text(text + TEMPCO_BENCH)
    return scratch


def cutoff(path):
    try:
        return post.response_f3db(path)
    except ValueError as error:
        raise SweepError(f"{path}: {error}") from None


def code_sweep(out, jobs):
    codes = ",".join(str(code) for code in CODES)
    runs = simulate(CONFIG, "trim", CORNERS, out / "code", jobs, ["temp=27", f"fixed_code={codes}"])

    # the trim bench's 27c, 0c and 70c files are at the corner's supply, 120 at 1.2 V
    sweep = {}
    for run in runs:
        key = (run.corner, run.code)
        if key in sweep:
            raise SweepError(f"two runs of {run.corner} at code {run.code}")
        if run.temp != 27:
            raise SweepError(f"{run.folder} ran at {run.temp} C, not 27 C")
        sweep[key] = {name: cutoff(run.folder / f"trim_{name}.dat") for name in ("27c", "120", "0c", "70c")}
        sweep[key]["vdd"] = run.vdd
    missing = [f"{corner} code {code}" for corner in CORNERS for code in CODES if (corner, code) not in sweep]
    if missing:
        raise SweepError("no run for " + ", ".join(missing))
    return sweep


def tempco_sweep(out, jobs):
    runs = simulate(tempco_config(out), "tempco", CORNERS, out / "tempco", jobs)
    result = {}
    for run in runs:
        if run.corner in result:
            raise SweepError(f"two tempco runs at {run.corner}")
        if run.temp not in TEMPERATURES:
            raise SweepError(f"{run.corner} runs at {run.temp} C, which the tempco bench does not cover")

        # option temp inside one deck must be seen to take, so the supply current of the PTAT
        # bias has to rise at every step
        current = {int(temp): float(value) for temp, value in SUPPLY_CURRENT.findall((run.folder / "run.log").read_text())}
        steps = [current.get(temp) for temp in TEMPERATURES]
        if None in steps or any(later <= earlier for earlier, later in zip(steps, steps[1:])):
            raise SweepError(f"{run.folder}: the supply current does not rise with every temperature step ({current})")

        files = {temp: run.folder / f"tempco_{temp}.dat" for temp in TEMPERATURES}
        result[run.corner] = dict(
            code=run.code, vdd=run.vdd, temp=int(run.temp),
            f3db={temp: cutoff(path) for temp, path in files.items()},
            response=measure.read_table(files[int(run.temp)]),
        )
    missing = [corner for corner in CORNERS if corner not in result]
    if missing:
        raise SweepError("no tempco run at " + ", ".join(missing))
    return result


def startup_runs(out, jobs):
    # ten is the deck's own tramp+2u, given so that the enable-timing rows share the startup
    # row's run in place of adding two more transients a corner
    runs = simulate(CONFIG, "startup", STARTUP_CORNERS, out / "startup", jobs, ["tramp=1m", "ten=1.002m"])
    result = {}
    for run in runs:
        if run.corner in result:
            raise SweepError(f"two startup runs at {run.corner}")
        figures = dict(line.split(" = ") for line in FIGURES.findall((run.folder / "post.log").read_text()))
        result[run.corner] = dict(run=run, table=measure.read_table(run.folder / "startup.dat"),
                                  settle_ms=float(figures["settle_ms"]), final_gain=float(figures["final_gain"]))
    missing = [corner for corner in STARTUP_CORNERS if corner not in result]
    if missing:
        raise SweepError("no startup run at " + ", ".join(missing))
    return result


def cross_check(sweep, tempco):
    # the same code, supply and temperature in two decks must give the same f_-3dB
    for corner, data in tempco.items():
        held = sweep[(corner, data["code"])]
        for temp, name in ((0, "0c"), (27, "27c"), (70, "70c")):
            error = abs(data["f3db"][temp] / held[name] - 1)
            if error > AGREEMENT:
                raise SweepError(f"{corner}, code {data['code']}, {temp} C: tempco gives {data['f3db'][temp]:.2f} Hz, "
                                 f"the code sweep {held[name]:.2f} Hz")

    # the search works on a coarser sweep, so it may pick a neighbour of the nearest code
    for corner, data in tempco.items():
        nearest = min(CODES, key=lambda code: abs(sweep[(corner, code)]["120"] - 1000))
        if nearest != data["code"]:
            print(f"note: at {corner} the search picked code {data['code']}, the sweep at 1.2 V finds "
                  f"code {nearest} nearer 1 kHz")


def label(corner, data):
    return f"{corner}, {data['vdd']:g} V"


def finish(figure, axis, title, path):
    records.finish(figure, axis, f"{title}\n({SOURCE})", path)


def plot_code(sweep, tempco, path):
    figure, axis = plt.subplots(figsize=(7, 4.5))
    axis.axhspan(*WINDOW_HZ, color="tab:green", alpha=0.15, label="950 to 1050 Hz")
    for corner in CORNERS:
        values = [sweep[(corner, code)]["27c"] for code in CODES]
        picked = tempco[corner]["code"]
        axis.plot(CODES, values, marker=".", label=label(corner, tempco[corner]), **STYLE[corner])
        axis.plot(picked, values[CODES.index(picked)], marker="o", markersize=9, fillstyle="none", color=STYLE[corner]["color"])
    axis.set_xticks(CODES)
    axis.set_xlabel("trim code")
    axis.set_ylabel("f-3dB (Hz)")
    axis.legend(fontsize=8, loc="upper left")
    finish(figure, axis, "f-3dB against trim code at 27 C and the corner's supply, picked codes circled", path)


def plot_temperature(tempco, path):
    figure, axis = plt.subplots(figsize=(7, 4.5))
    for corner in CORNERS:
        data = tempco[corner]
        axis.plot(TEMPERATURES, [data["f3db"][temp] for temp in TEMPERATURES], marker=".",
                  label=f"{label(corner, data)}, code {data['code']}", **STYLE[corner])
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("f-3dB (Hz)")
    axis.legend(fontsize=8)
    finish(figure, axis, "f-3dB against temperature at the picked code and the corner's supply", path)


def plot_response(tempco, path):
    figure, axis = plt.subplots(figsize=(7, 4.5))
    for corner in CORNERS:
        data = tempco[corner]
        table = data["response"]
        gain = 20 * np.log10(np.abs(table["v(outp,outn)"]))
        axis.semilogx(table["frequency"], gain, linewidth=1,
                      label=f"{label(corner, data)}, {data['temp']} C, code {data['code']}: "
                            f"{data['f3db'][data['temp']]:.0f} Hz", **STYLE[corner])
    axis.axhline(-3, color="gray", linestyle=":", linewidth=1)
    axis.set_xlim(10, 100e3)
    axis.set_ylim(-80, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("differential gain (dB)")
    axis.legend(fontsize=8, loc="lower left")
    finish(figure, axis, "Response at each corner's supply and temperature, picked code", path)


def plot_startup(startup, path):
    figure, (supply, output) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True, height_ratios=[1, 2])
    for corner in STARTUP_CORNERS:
        table = startup[corner]["table"]
        run = startup[corner]["run"]
        milliseconds = table["time"] * 1e3
        text = f"{corner}, {run.vdd:g} V, {run.temp:g} C"
        supply.plot(milliseconds, table["v(vdd)"], color=STYLE[corner]["color"], label=text)
        output.plot(milliseconds, 1e3 * (table["v(outp)"] - table["v(outn)"]), color=STYLE[corner]["color"],
                    label=f"{text}: settled at {startup[corner]['settle_ms']:.1f} ms")
    # the outputs are flat long before the 30 ms record ends, so the plot stops at twice the slowest settling
    slowest = max(startup[corner]["settle_ms"] for corner in STARTUP_CORNERS)
    output.set_xlim(0, 2 * np.ceil(slowest))
    supply.set_ylabel("VDD (V)")
    supply.set_title(f"Start-up after a 1 ms supply ramp, 50 mV differential input\n({SOURCE})", fontsize=9)
    supply.grid(True, alpha=0.3)
    output.set_ylabel("VOUTP - VOUTN (mV)")
    output.set_xlabel("time (ms)")
    output.legend(fontsize=8, loc="lower right")
    output.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def report(sweep, tempco, startup, out):
    picked_rows = []
    for corner in CORNERS:
        data = tempco[corner]
        held = sweep[(corner, data["code"])]
        picked_rows.append([corner, f"{data['vdd']:g}", f"{data['temp']}", f"{data['code']}", f"{held['120']:.1f}",
                            f"{held['27c']:.1f}", f"{data['f3db'][data['temp']]:.1f}"])

    def code_rows(name):
        rows = []
        for code in CODES:
            cells = []
            for corner in CORNERS:
                text = f"{sweep[(corner, code)][name]:.1f}"
                cells.append(f"**{text}**" if code == tempco[corner]["code"] else text)
            rows.append([str(code)] + cells)
        return rows

    temperature_rows = [[f"{temp}"] + [f"{tempco[corner]['f3db'][temp]:.1f}" for corner in CORNERS]
                        for temp in TEMPERATURES]
    drift = [measure.drift_pct(list(tempco[corner]["f3db"].values()), tempco[corner]["f3db"][27]) for corner in CORNERS]
    temperature_rows.append(["drift (%)"] + [f"{value:.2f}" for value in drift])

    startup_rows = [[corner, f"{startup[corner]['run'].vdd:g}", f"{startup[corner]['run'].temp:g}",
                     f"{startup[corner]['settle_ms']:.2f}", f"{startup[corner]['final_gain']:.4f}"]
                    for corner in STARTUP_CORNERS]
    corner_head = ["code"] + CORNERS

    return f"""Generated by tools/sweeps.py (make sweeps). Edit the script, not this file.

# Transistor sweeps

Every number and figure here comes from nominal transistor runs of the whole filter, without
mismatch, on the schematic with the OTA extracted from build/layout/ota.gds. The runs were
made by `make sweeps` and are kept in {out} (code, tempco and startup). The trim search of
benches/pick_code.ctl picks the code at 27 C and 1.2 V, and the code sweep holds each code
with the fixed_code parameter of benches/pins.spice.

## Picked code

The last three columns are f_-3dB in Hz at the picked code.

{records.markdown_table(["corner", "VDD (V)", "temperature (C)", "code", "27 C, 1.2 V", "27 C, corner's VDD",
                 "corner's temperature and VDD"], picked_rows)}

## f_-3dB against trim code

At 27 C and the corner's supply, in Hz, with the picked code in bold:

{records.markdown_table(corner_head, code_rows("27c"))}

![f_-3dB against trim code](f3db_code.png)

The figure comes from the code sweep of `make sweeps` ({out}/code), on the schematic with the
extracted OTA.

At 27 C and 1.2 V, in Hz:

{records.markdown_table(corner_head, code_rows("120"))}

## f_-3dB against temperature

At the picked code and the corner's supply, in Hz. The drift is the largest change from the
27 C value.

{records.markdown_table(["temperature (C)"] + CORNERS, temperature_rows)}

![f_-3dB against temperature](f3db_temperature.png)

The figure comes from the tempco runs of `make sweeps` ({out}/tempco), on the schematic with
the extracted OTA.

## Frequency response

![Response at the five corners](response_corners.png)

Each corner runs at its own supply and temperature at the picked code. The figure comes from
the tempco runs of `make sweeps` ({out}/tempco), on the schematic with the extracted OTA.

## Start-up

The supply ramps to VDD in 1 ms and EN rises 2 us later, with 50 mV differential at the input.
The settling time is counted from the start of the ramp to the point where the differential
output and the output common mode stay within 1% of their final values.

{records.markdown_table(["corner", "VDD (V)", "temperature (C)", "settled (ms)", "final gain"], startup_rows)}

![Start-up at tt, ss and ff](startup.png)

The figure comes from the startup bench of `make sweeps` ({out}/startup), on the schematic with
the extracted OTA. It shows only the start of the 30 ms record, because the outputs stay flat after that.
"""


def main():
    args = records.arguments("Transistor sweeps of the whole filter for the datasheet.")
    start = time.monotonic()

    try:
        sweep = code_sweep(args.out, args.jobs)
        tempco = tempco_sweep(args.out, args.jobs)
        cross_check(sweep, tempco)
        startup = startup_runs(args.out, args.jobs)
    except (SweepError, OSError, KeyError, ValueError) as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1

    doc = ROOT / args.doc
    plot_code(sweep, tempco, doc / "f3db_code.png")
    plot_temperature(tempco, doc / "f3db_temperature.png")
    plot_response(tempco, doc / "response_corners.png")
    plot_startup(startup, doc / "startup.png")
    (doc / "sweeps.md").write_text(report(sweep, tempco, startup, args.out))
    print(f"wrote {args.doc}/sweeps.md and four figures in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
