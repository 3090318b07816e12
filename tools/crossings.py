#!/usr/bin/env python3
"""Runs the block benches and the filter's main benches once at the crossings of the specification's ranges."""

import argparse
import csv
import pathlib
import re
import subprocess
import sys

# the specification allows any process with any supply and temperature, and the passives vary
# apart from the transistors, so these are the crossings that the signed-off corners leave out
CROSSINGS = {
    "cx_ss_1v32": dict(process="ss", vdd=1.32, temp=0, passives="wcs"),
    "cx_ff_1v08": dict(process="ff", vdd=1.08, temp=70, passives="bcs"),
}
PASSIVE_CROSSINGS = ["ss_bcs", "ff_wcs"]

FILTER_BENCHES = ["bias", "trimleak", "ota", "cmstep", "buffer", "lowpass", "trim", "noise", "startup"]
CELL_BENCHES = ["ota_cell"]

FIGURE_LINE = re.compile(r"^(\w+) (\w+)((?: \w+=[^ :]+)*): (\w+=.*)$")
ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.*?) at (\w+)(?:;.*)?$")


def corner_block(name, process, vdd, temp, passives):
    return (f'\n[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
            f'res = "{passives}"\ncap = "{passives}"\nhbt = "{passives}"\n')


def write_config(source, target):
    text = source.read_text()
    for name, corner in CROSSINGS.items():
        text += corner_block(name, **corner)

    # the drawn cell's own configuration has only the locked corners
    for name in PASSIVE_CROSSINGS:
        if f'name = "{name}"' not in text:
            process, passives = name.split("_")
            vdd, temp = (1.08, 0) if process == "ss" else (1.32, 70)
            text += corner_block(name, process, vdd, temp, passives)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)


def run(config, benches, corners, out, jobs, log):
    # one nominal run a corner; the mismatch rows run in CI at their own corners
    command = ["signoff", "sim", str(config), *benches, "--corner", ",".join(corners), "--samples", "0",
               "-j", str(jobs), "--out", str(out)]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    return result.stdout.splitlines()


def parse(lines, netlist):
    figures, rows = {}, []
    for line in lines:
        match = FIGURE_LINE.match(line)
        if match:
            bench, corner, variant, pairs = match.groups()
            if "mismatch" in variant:
                continue
            bench += variant
            for pair in pairs.split(", "):
                key, _, value = pair.partition("=")
                figures[(bench, key, corner)] = value
            continue
        match = ROW_LINE.match(line)
        if match:
            rows.append((match.group(1), match.group(4), match.group(2), match.group(3), netlist))
    return figures, rows


def table(figures, corners):
    names = sorted({(bench, key) for bench, key, _ in figures})
    lines = ["Written by tools/crossings.py (make crossings): every figure of one nominal run a corner,",
             "with the OTA extracted from build/layout/ota.gds and the other blocks on the schematic.",
             "",
             "| bench | figure | " + " | ".join(corners) + " |",
             "|---|---|" + "---|" * len(corners)]
    for bench, key in names:
        cells = [figures.get((bench, key, corner), "none") for corner in corners]
        lines.append(f"| {bench} | {key} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("-j", "--jobs", type=int, default=6)
    args = parser.parse_args()
    corners = list(CROSSINGS) + PASSIVE_CROSSINGS

    write_config(pathlib.Path("signoff/asclowpass.toml"), args.out / "asclowpass.toml")
    lines = run(args.out / "asclowpass.toml", FILTER_BENCHES, corners, args.out / "filter",
                args.jobs, args.out / "filter.log")
    figures, rows = parse(lines, "OTA extracted")
    expected = [(bench, corner) for bench in FILTER_BENCHES for corner in corners]

    # the drawn OTA alone, extracted
    cell_config = pathlib.Path("signoff/ota.toml")
    if cell_config.exists():
        write_config(cell_config, args.out / "ota.toml")
        lines = run(args.out / "ota.toml", CELL_BENCHES, corners, args.out / "ota",
                    args.jobs, args.out / "ota.log")
        cell_figures, cell_rows = parse(lines, "extracted")
        figures.update(cell_figures)
        rows += cell_rows
        expected += [(bench, corner) for bench in CELL_BENCHES for corner in corners]

    (args.out / "table.md").write_text(table(figures, corners))
    with open(args.out / "rows.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "corner", "status", "value", "netlist"])
        writer.writerows(rows)

    missing = [f"{bench} {corner}" for bench, corner in expected
               if not any(b == bench and c == corner for b, _, c in figures)]
    missed = [f"{row} at {corner}: {value}" for row, corner, status, value, _ in rows if not status.startswith("met")]
    print((args.out / "table.md").read_text())
    for item in missing:
        print(f"crossings: no figures from {item}", file=sys.stderr)
    for item in missed:
        print(f"crossings: row {item}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
