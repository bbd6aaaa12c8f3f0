"""Datasheet plot helpers."""
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure.table import MeasureError, read_columns  # noqa: E402


def parse_arguments(description, bench):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("run", type=pathlib.Path, help=f"the bench's run folder, such as build/plots/spec/{bench}/tt")
    parser.add_argument("output")
    parser.add_argument("--label", required=True, help="the run named in the title")
    return parser.parse_args()


def read_table(script, path, count):
    try:
        columns = read_columns(path, count)
    except MeasureError as error:
        sys.exit(f"{script}: {error}")
    print(f"{script}: read {path}")
    return columns


def new_figure():
    return plt.subplots(figsize=(6.4, 3.6), dpi=100)


def save_figure(script, figure, axes, title, label, output):
    axes.set_title(f"{title}\n{label}", fontsize=8)
    axes.grid(True, which="both", color="0.85", linewidth=0.5)
    figure.tight_layout()
    figure.savefig(output)
    print(f"{script}: wrote {output}")
