#!/usr/bin/env python3
"""Each device's share of the integrated output noise, from the noise bench's noise_split.txt."""

import re
import sys
from collections import defaultdict
from pathlib import Path

# onoise_total_<kind>.<instance path>.<inner device><_source>: the kit's MOS and resistors are
# subcircuits, so the instance path ends in the inner device's name
ENTRY = re.compile(r"(?m)^onoise_total_\w\.(\S+)\.(nsg13_lv_[np]mos|nr\d+|r\d+)(_\w+)? = (\S+)")


def shares(path):
    text = Path(path).read_text()
    found = re.search(r"(?m)^onoise_total = (\S+)", text)
    if not found:
        raise SystemExit(f"{path}: no onoise_total")
    total = float(found[1])

    # The PSP model lists its flicker source twice, once as zero, and its unsuffixed line is not
    # the sum of its sources: add the sources in power, each once.
    sources, whole = defaultdict(dict), {}
    for device, _, source, value in ENTRY.findall(text):
        if source:
            sources[device][source] = max(sources[device].get(source, 0.0), float(value) ** 2)
        else:
            whole[device] = float(value) ** 2
    rows = []
    for device, value in whole.items():
        if sources[device]:
            rows.append((device, sum(sources[device].values()), sources[device].get("_flicker", 0.0)))
        else:
            rows.append((device, value, 0.0))
    if not rows:
        raise SystemExit(f"{path}: no device contributions found")
    return total, sorted(rows, key=lambda row: -row[1])


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: noise_split.py build/signoff/.../noise_split.txt")
    total, rows = shares(argv[0])
    accounted = sum(value for _, value, _ in rows)
    print(f"total {total * 1e6:.1f} uVrms from 1 Hz to 1 kHz; the devices below add up to {100 * accounted / total**2:.1f}% of its power")
    blocks = defaultdict(float)
    for name, value, _ in rows:
        blocks[name.rsplit(".", 1)[0]] += value
    print(f"{'block':28s} {'uVrms':>7s} {'share %':>8s}")
    for name, value in sorted(blocks.items(), key=lambda item: -item[1]):
        print(f"{name:28s} {value ** 0.5 * 1e6:7.1f} {100 * value / total**2:8.1f}")
    print(f"\n{'device':28s} {'uVrms':>7s} {'share %':>8s} {'flicker %':>9s}")
    for name, value, flicker in rows:
        share = 100 * value / total**2
        if share >= 0.5:
            print(f"{name:28s} {value ** 0.5 * 1e6:7.1f} {share:8.1f} {100 * flicker / total**2:9.1f}")

if __name__ == "__main__":
    main(sys.argv[1:])
