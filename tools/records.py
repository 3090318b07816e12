"""Pieces shared by the scripts that make the datasheet's tables and plots."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def arguments(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("out", type=Path, help="folder for the runs, below the project's root")
    parser.add_argument("--doc", type=Path, default=Path("doc"))
    parser.add_argument("-j", "--jobs", type=int, default=3)
    return parser.parse_args()


def finish(figure, axis, title, path):
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def markdown_table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    return "\n".join(lines + ["| " + " | ".join(row) + " |" for row in rows])
