#!/usr/bin/env python3
"""Result tables of the datasheet and the README from one whole sign-off run."""

import argparse
import csv
import json
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from asclowpass.post import read_figures  # noqa: E402

CORNERS = ["tt", "ss", "ff", "ss_bcs", "ff_wcs"]
README_BEGIN = "<!-- results: tools/results.py writes the table below -->"
README_END = "<!-- results end -->"


def read_rows(config):
    """Every [[spec]] row of a configuration and of the files it includes, by name."""
    data = tomllib.loads(config.read_text())
    rows = {}
    include = data.get("include")
    if include:
        for row in read_rows(Path(include)).values():
            rows[row["name"]] = dict(row, locked=True)
    for row in data.get("spec", []):
        rows[row["name"]] = dict(row, locked=False)
    return rows


def parse_where(where):
    """'ss_bcs tramp=10u sample 3' -> ('ss_bcs', {'tramp': '10u'}, 3); signoff gives a row judged on
    its spread as 'tt, sigma of 30 samples' -> ('tt', {'sigma_of': 30}, None)"""
    spread = re.fullmatch(r"(\S+), sigma of (\d+) samples", where.strip())
    if spread:
        return spread.group(1), {"sigma_of": int(spread.group(2))}, None
    words = where.split()
    if not words:
        raise ValueError("empty where")
    corner, settings, sample = words[0], {}, None
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample":
            if not rest or not rest[0].isdigit():
                raise ValueError(f"sample without a number in {where!r}")
            sample = int(rest.pop(0))
        elif "=" in word:
            key, value = word.split("=", 1)
            settings[key] = value
        else:
            raise ValueError(f"unknown word {word!r} in {where!r}")
    return corner, settings, sample


def read_values(path):
    """Figures of a values.csv as {row: [(corner, settings, sample, value, netlist)]}."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: not a values.csv of signoff (columns {reader.fieldnames})")
        for line in reader:
            value = float(line["value"])
            if not math.isfinite(value):
                raise ValueError(f"{path}: {line['row']} at {line['where']} is {line['value']}")
            corner, settings, sample = parse_where(line["where"])
            values.setdefault(line["row"], []).append((corner, settings, sample, value, line["netlist"]))
    if not values:
        raise ValueError(f"{path}: no figures")
    return values


def margin(row, value):
    """Distance to the nearer limit, negative when missed."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances) if distances else math.inf


def worst(row, values):
    """The value with the least margin, so that a worst case does not depend on the order."""
    return min(values, key=lambda value: (margin(row, value), value))


def met(row, value):
    return margin(row, value) >= 0


def number(value):
    if value == 0:
        return "0"
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.1f}"
    if magnitude >= 1:
        return f"{value:.3g}" if magnitude < 10 else f"{value:.2f}"
    return f"{value:.3g}"


def limit_text(row):
    unit = row.get("unit", "")
    unit = f" {unit}" if unit else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return "no limit"


def corner_table(rows, values, pending):
    """Nominal figures, worst over any 'at' settings, per corner."""
    table = []
    for name, row in rows.items():
        if row.get("samples") or name not in values:
            continue
        cells = {}
        for corner in CORNERS:
            found = [value for where, _, sample, value, _ in values[name] if where == corner and sample is None]
            if found:
                cells[corner] = worst(row, found)
        if not cells:
            continue
        missed = [corner for corner, value in cells.items() if not met(row, value)]
        if not missed:
            status = "met"
        elif row.get("stretch"):
            status = "stretch, missed at " + ", ".join(missed)
        elif any(key.startswith(f"asclowpass:spec:{name}") or key.startswith(f"ota:spec:{name}") for key in pending):
            status = "open (pending), missed at " + ", ".join(missed)
        else:
            status = "missed at " + ", ".join(missed)
        table.append((name, row, cells, status))
    return table


def mismatch_table(rows, values):
    """(name, row, corner, samples, figures, sigma) of each mismatch row and corner. A row judged on
    its spread comes as its sigma alone, with no figures of its samples."""
    table = []
    for name, row in rows.items():
        if not row.get("samples") or name not in values:
            continue
        for corner in CORNERS:
            spreads = [(settings["sigma_of"], value) for where, settings, sample, value, _ in values[name]
                       if where == corner and "sigma_of" in settings]
            if spreads:
                table.append((name, row, corner, spreads[0][0], [], spreads[0][1]))
                continue
            found = [value for where, _, sample, value, _ in values[name] if where == corner and sample is not None]
            if not found:
                continue
            spread = statistics.stdev(found) if len(found) > 1 else 0.0
            table.append((name, row, corner, len(found), found, spread))
    return table


def read_pending(path):
    keys = []
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.append(line.split()[0])
    return keys


def rst_table(header, lines, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append("   :widths: " + " ".join(str(width) for width in widths))
    out.append("")
    for line in [header] + lines:
        out.append(f"   * - {line[0]}")
        out.extend(f"     - {cell}" for cell in line[1:])
    return out + [""]


def filter_rst(rows, values, ota_rows, ota_values, pending, run, build=None):
    nominal = corner_table(rows, values, pending)
    header = ["row", "limit"] + CORNERS + ["status"]
    out = [
        f".. Generated by tools/results.py from {run['source']}. Do not edit; rerun the script.",
        "",
        f"Figures of {run['name']}. The OTA is the extracted layout (parasitics \"c\") and the other",
        "blocks are transistor-level schematics. A row with settings (supply ramps, EN timing) gives its",
        "worst figure at each corner. Unit as in the limit.",
        "",
        "Rows of the specification",
        "~~~~~~~~~~~~~~~~~~~~~~~~~",
        "",
    ]
    locked = [line for line in nominal if line[1]["locked"]]
    own = [line for line in nominal if not line[1]["locked"]]
    for title, group in (("", locked), ("The project's own rows", own)):
        if title:
            out += [title, "~" * len(title), ""]
        lines = []
        for name, row, cells, status in group:
            lines.append([name, limit_text(row)] + [number(cells[corner]) if corner in cells else "" for corner in CORNERS]
                         + [status])
        out += rst_table(header, lines)

    out += ["Mismatch", "~~~~~~~~", "",
            "Fixed-seed samples, each at the code that its own search picked.", ""]
    lines = []
    for name, row, corner, count, found, spread in mismatch_table(rows, values):
        if not found:
            figure, state = f"sigma {number(spread)}", "met" if met(row, spread) else "missed"
        else:
            figure = f"{number(min(found))} to {number(max(found))}, sigma {number(spread)}"
            state = "met" if all(met(row, value) for value in found) else "missed"
        lines.append([name, corner, str(count), limit_text(row), figure, state])
    out += rst_table(["row", "corner", "samples", "limit", "spread", "status"], lines)

    if ota_rows:
        out += ["The drawn OTA alone", "~~~~~~~~~~~~~~~~~~~", ""]
        lines = []
        for name, row, cells, status in corner_table(ota_rows, ota_values, pending):
            lines.append([name, limit_text(row)] + [number(cells[corner]) if corner in cells else "" for corner in CORNERS[:3]]
                         + [status])
        out += rst_table(["row", "limit"] + CORNERS[:3] + ["status"], lines)
    if build is not None:
        out += ["Figures beside the rows", "~~~~~~~~~~~~~~~~~~~~~~~", "",
                "Figures that the benches print at each corner of the same run, at the picked code.", ""]
        out += figure_tables(build)
    return "\n".join(out)


# Tables of figures that the benches print beside their rows: (title, bench, lines), each line
# (label, figure name or names, digits). A figure missing at a corner stops the script.
FIGURE_TABLES = [
    ("Input stage alone (DC sweeps of one stage)", "pin_input", [
        ("V_IH, rising input (V)", "vih_v", 3),
        ("V_IH as a share of VDD", "vih_share", 3),
        ("V_IL, falling input (V)", "vil_v", 3),
        ("V_IL as a share of VDD", "vil_share", 3),
        ("hysteresis (mV)", "hysteresis_mv", 1),
        ("stage current, output high, largest (nA)", "idd_high_max_na", 2),
        ("stage current, output low, largest (nA)", "idd_low_max_na", 2),
    ]),
    ("Whole IP with EN and the TRIM pins between the rails", "inputs", [
        ("current with EN at VDD (nA)", "en_idd_on_na", 1),
        ("largest current over the EN steps against EN at VDD (%)", "en_idd_excess_pct", 2),
        ("current with EN at 0.7 VDD against EN at VDD (%)", "en_on_error_pct", 4),
        ("current with EN at 0.3 VDD (nA)", "en_off_na", 2),
        *[(f"I_B, TRIM{pin} at VDD/2 from below / from above (nA)",
           (f"trim{pin}_50_up_ib_na", f"trim{pin}_50_down_ib_na"), 3) for pin in range(4)],
        ("worst TRIM pin at 0.3 or 0.7 VDD against its rail (%)", "trim_level_error_pct", 4),
    ]),
    ("Supply current and enable (enable bench, a transient of the whole IP)", "enable", [
        ("EN high, every pin counted (nA)", "idd_on_na", 1),
        ("EN low, every pin counted (nA)", "idd_off_na", 2),
        ("largest current into EN or a TRIM pin, EN low (nA)", "pin_current_off_na", 6),
        ("back to 1% after EN rises (ms)", "resettle_ms", 2),
    ]),
]

# the model against the transistors, from each corner's model.json: (label, section, name, digits)
MODEL_LINES = [
    ("picked code", "ip", "code", 0),
    ("f\\_-3dB, transistors (Hz)", "ip", "f3db_hz", 1),
    ("f\\_-3dB, model (Hz)", "figures", "f3db_hz", 1),
    ("noise, transistors (uVrms)", "ip", "noise_uvrms", 1),
    ("noise, model (uVrms)", "figures", "noise_uvrms", 1),
    ("THD at 60 mVpp, transistors (%)", "ip", "thd_pct", 3),
    ("THD at 60 mVpp, model (%)", "figures", "thd_pct", 3),
    ("pass-band gain, model (dB)", "figures", "gain_db", 3),
    ("G1 (nS)", "blocks", "g1_ns", 2),
    ("G3 (nS)", "blocks", "g3_ns", 2),
    ("n_b of G3", "blocks", "n_b3", 2),
    ("OTA offset sigma, 32 copies (mV)", "blocks", "ota_offset_sigma_mv", 2),
]


def bench_folder(build, bench, corner):
    return build / "asclowpass" / "spec" / bench / corner


def figure_text(figures, names, digits):
    names = names if isinstance(names, tuple) else (names,)
    for name in names:
        if name not in figures:
            raise ValueError(f"no figure {name}")
    return " / ".join(f"{figures[name]:.{digits}f}" for name in names)


def figure_tables(build):
    out = []
    for title, bench, lines in FIGURE_TABLES:
        figures = {corner: read_figures(bench_folder(build, bench, corner) / "post.log") for corner in CORNERS}
        rows = []
        for label, names, digits in lines:
            try:
                rows.append([label] + [figure_text(figures[corner], names, digits) for corner in CORNERS])
            except ValueError as error:
                raise ValueError(f"{bench}: {label}: {error}") from None
        out += [title, "~" * len(title), ""] + rst_table(["figure"] + CORNERS, rows)

    title = "Model against the transistors (model bench)"
    records = {}
    for corner in CORNERS:
        path = bench_folder(build, "model", corner) / "model.json"
        if not path.is_file():
            raise ValueError(f"{path}: no such file")
        records[corner] = json.loads(path.read_text())
    rows = []
    for label, section, name, digits in MODEL_LINES:
        cells = []
        for corner in CORNERS:
            value = records[corner].get(section, {}).get(name)
            if not isinstance(value, (int, float)):
                raise ValueError(f"model.json at {corner} has no {section}.{name}")
            cells.append(f"{value:.{digits}f}")
        rows.append([label] + cells)
    out += [title, "~" * len(title), ""] + rst_table(["figure"] + CORNERS, rows)
    return out


def readme_table(rows, values, pending):
    lines = ["| row | limit | " + " | ".join(CORNERS) + " | status |",
             "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for name, row, cells, status in corner_table(rows, values, pending):
        if not row["locked"]:
            continue
        lines.append(f"| {name} | {limit_text(row)} | "
                     + " | ".join(number(cells[corner]) if corner in cells else "" for corner in CORNERS)
                     + f" | {status} |")
    for name, row, corner, count, found, spread in mismatch_table(rows, values):
        if row["locked"] and row.get("statistic") == "sigma":
            lines.append(f"| {name} ({count} samples, sigma) | {limit_text(row)} | "
                         + " | ".join(number(spread) if item == corner else "" for item in CORNERS)
                         + f" | {'met' if met(row, spread) else 'missed'} |")
    return "\n".join(lines)


def replace_between(text, begin, end, body):
    pattern = re.compile(re.escape(begin) + r".*?" + re.escape(end), re.DOTALL)
    if not pattern.search(text):
        raise ValueError(f"markers {begin!r} and {end!r} not found")
    return pattern.sub(lambda _: f"{begin}\n{body}\n{end}", text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=Path("build/signoff"), help="signoff's build folder of the whole run")
    parser.add_argument("--run", required=True, help="the run, e.g. 'the CI run on a clean clone of commit 1234abc'")
    parser.add_argument("--rst", type=Path, default=Path("doc/results.rst"))
    parser.add_argument("--readme", type=Path, default=Path("README.md"))
    args = parser.parse_args()
    if not args.run.strip():
        parser.error("--run must name the run, e.g. RUN='the CI run on a clean clone of commit 1234abc'")

    rows = read_rows(Path("signoff/asclowpass.toml"))
    values = read_values(args.build / "asclowpass" / "spec" / "values.csv")
    ota_rows = read_rows(Path("signoff/ota.toml"))
    ota_values = read_values(args.build / "ota" / "spec" / "values.csv")
    pending = read_pending("signoff/pending")
    missing = [name for name, row in rows.items() if name not in values and not row.get("stretch")]
    run = {"name": args.run, "source": f"{args.build}/*/spec/values.csv"}
    args.rst.write_text(filter_rst(rows, values, ota_rows, ota_values, pending, run, args.build) + "\n")
    args.readme.write_text(replace_between(args.readme.read_text(), README_BEGIN, README_END, readme_table(rows, values, pending)))
    for name in missing:
        print(f"results: row {name} has no figure in the run")


if __name__ == "__main__":
    main()
