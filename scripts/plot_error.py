#!/usr/bin/env python3
"""Plot the model's bit-error probability and storage level against hold time, with the
transistor holds of the same run, from the model bench at tt and 85 C."""
import argparse
import csv
import math
import shutil
import subprocess
import sys
from pathlib import Path

WIDTH, HEIGHT = 720, 640
LEFT, RIGHT = 90, 30
PANELS = ((50, 300), (360, 580))
MODEL = "#1f4e9c"
WITHOUT_CELL = "#8fa7ce"
MARK = "#c03000"
GRID = "#d0d0d0"


def run_bench(folder):
    command = ["signoff", "sim", "signoff/bagel_store.toml", "model", "--corner", "tt", "--at", "temp=85",
               "--out", str(folder)]
    subprocess.run(command, check=True)


def table(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path} is empty")
    return rows


def scale(value, low, high, start, end):
    return start + (value - low) / (high - low) * (end - start)


class Canvas:
    """Drawing primitives for ImageMagick, whose own SVG renderer drops stroked shapes here."""

    def __init__(self):
        self.arguments = ["-size", f"{WIDTH}x{HEIGHT}", "xc:white", "-font", "DejaVu-Sans", "-pointsize", "12"]

    def draw(self, primitive, stroke="none", fill="none", width=1):
        self.arguments += ["-stroke", stroke, "-fill", fill, "-strokewidth", str(width), "-draw", primitive]

    def line(self, x1, y1, x2, y2, colour="black", width=1):
        self.draw(f"line {x1:.1f},{y1:.1f} {x2:.1f},{y2:.1f}", stroke=colour, width=width)

    def polyline(self, points, colour, width=2):
        self.draw("polyline " + " ".join(f"{x:.1f},{y:.1f}" for x, y in points), stroke=colour, width=width)

    def text(self, x, y, words, anchor="start", size=12, angle=0):
        gravity = {"start": 0, "middle": 0.5, "end": 1}[anchor]
        shift = -gravity * len(words) * size * 0.6
        self.draw(f"translate {x:.1f},{y:.1f} rotate {angle} text {shift:.1f},0 '{words}'", fill="black")

    def marker(self, x, y, correct):
        if correct:
            self.draw(f"circle {x:.1f},{y:.1f} {x + 5:.1f},{y:.1f}", stroke=MARK, width=2)
        else:
            self.line(x - 5, y - 5, x + 5, y + 5, MARK, 2)
            self.line(x - 5, y + 5, x + 5, y - 5, MARK, 2)


def axis(canvas, top, bottom, x_range, y_range, y_ticks, y_label, x_label):
    for value, text in y_ticks:
        y = scale(value, *y_range, bottom, top)
        canvas.line(LEFT, y, WIDTH - RIGHT, y, GRID)
        canvas.text(LEFT - 6, y + 4, text, anchor="end")
    step = nice_step(x_range[1] - x_range[0])
    value = math.ceil(x_range[0] / step) * step
    while value <= x_range[1]:
        x = scale(value, *x_range, LEFT, WIDTH - RIGHT)
        canvas.line(x, top, x, bottom, GRID)
        canvas.text(x, bottom + 16, f"{value:g}", anchor="middle")
        value += step
    canvas.draw(f"rectangle {LEFT},{top} {WIDTH - RIGHT},{bottom}", stroke="black")
    canvas.text((LEFT + WIDTH - RIGHT) / 2, bottom + 34, x_label, anchor="middle", size=13)
    canvas.text(26, (top + bottom) / 2, y_label, anchor="middle", size=13, angle=-90)


def nice_step(span):
    raw = span / 6
    power = 10 ** math.floor(math.log10(raw))
    return min((factor * power for factor in (1, 2, 5, 10) if factor * power >= raw))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/model_plot", help="signoff sim output folder of the model bench")
    parser.add_argument("--png", default="doc/bit_error.png")
    arguments = parser.parse_args()

    folder = Path(arguments.run)
    curves = sorted(folder.glob("spec/model/*/model_curve.csv"))
    if not curves:
        run_bench(folder)
        curves = sorted(folder.glob("spec/model/*/model_curve.csv"))
    if len(curves) != 1:
        raise SystemExit(f"expected one model run under {folder}, found {len(curves)}")
    curve = table(curves[0])
    reads = table(curves[0].parent / "transistor_reads.csv")

    hold = [float(row["t_hold_us"]) / 1000 for row in curve]
    level = [float(row["v_sn_v"]) for row in curve]
    floor = 1e-12
    logp = [math.log10(max(float(row["p_error"]), floor)) for row in curve]
    logp_without_cell = [math.log10(max(float(row["p_error_no_cell_mismatch"]), floor)) for row in curve]
    points = [(float(row["t_hold_us"]) / 1000, row["correct"] == "1", float(row["v_sn_v"])) for row in reads]
    x_range = (0.0, max(hold + [point[0] for point in points]) * 1.02)

    canvas = Canvas()
    top, bottom = PANELS[0]
    y_range = (-12, 0)
    axis(canvas, top, bottom, x_range, y_range, [(value, f"1e{value}") for value in range(-12, 1, 2)],
         "bit-error probability", "hold (ms)")
    canvas.polyline([(scale(x, *x_range, LEFT, WIDTH - RIGHT), scale(y, *y_range, bottom, top))
                     for x, y in zip(hold, logp_without_cell)], WITHOUT_CELL)
    canvas.polyline([(scale(x, *x_range, LEFT, WIDTH - RIGHT), scale(y, *y_range, bottom, top))
                     for x, y in zip(hold, logp)], MODEL)
    for x, correct, _ in points:
        canvas.marker(scale(x, *x_range, LEFT, WIDTH - RIGHT), scale(-12 if correct else 0, *y_range, bottom, top),
                      correct)
    canvas.text(LEFT, top - 26, "model (dark line), without cell mismatch (light line)")
    canvas.text(LEFT, top - 10, "transistor holds that read correctly (circle) or wrongly (cross)")

    top, bottom = PANELS[1]
    low = min(level + [point[2] for point in points]) - 0.02
    high = max(level + [point[2] for point in points]) + 0.02
    y_range = (low, high)
    step = nice_step(high - low)
    ticks, value = [], math.ceil(low / step) * step
    while value <= high:
        ticks.append((value, f"{value:.2f}"))
        value += step
    axis(canvas, top, bottom, x_range, y_range, ticks, "storage node (V)", "hold (ms)")
    canvas.polyline([(scale(x, *x_range, LEFT, WIDTH - RIGHT), scale(y, *y_range, bottom, top))
                     for x, y in zip(hold, level)], MODEL)
    for x, correct, value in points:
        canvas.marker(scale(x, *x_range, LEFT, WIDTH - RIGHT), scale(value, *y_range, bottom, top), correct)

    converter = shutil.which("magick") or shutil.which("convert")
    if not converter:
        raise SystemExit("ImageMagick is needed to draw the plot")
    subprocess.run([converter, *canvas.arguments, f"PNG24:{arguments.png}"], check=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
