#!/usr/bin/env python3
# Datasheet plots from a signoff run

import argparse
import io
import json
import math
import re
import struct
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_RUN = ROOT / "build" / "signoff" / "droop_probe"
DOC = ROOT / "doc"

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
STEP_RAILS = tuple(round(0.90 + 0.06 * index, 2) for index in range(8))
TRIM_CODES = (0, 1, 2, 3)
SWEEP_FIRST = 0.90
SWEEP_LAST = 1.32
SWEEP_HEADER = "rail_v,count,error_mv"
WINDOW_LIMITS = (150.0, 250.0)
WINDOW_AIM = 200.0

# Picture size: 7 x 4 inches at 100 dpi
FIGURE_SIZE = (7.0, 4.0)
DPI = 100

# A dense sweep drawn in full colour takes about 170 kB, so the picture is
# stored with a palette of this many colours
PALETTE_COLOURS = 64
WIDTH_RANGE = (600, 800)
MAX_BYTES = 60 * 1024


class PlotError(Exception):
    pass


def read_text(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise PlotError(f"missing {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"unreadable {path}: {error}") from None
    if not text.strip():
        raise PlotError(f"empty {path}")
    return text


def number(text, what, path):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"unparsed {what} {text!r} in {path}") from None
    if not math.isfinite(value):
        raise PlotError(f"{what} is {text} in {path}")
    return value


def whole(text, what, path):
    value = number(text, what, path)
    if value != int(value):
        raise PlotError(f"{what} {text!r} is not a whole number in {path}")
    return int(value)


# ---- inputs ----

def step_label(rail):
    return f"{rail:.2f}".replace(".", "p")


def step_counts(text, prefix, path):
    """The 64-window counts at the eight rail steps, from lines PREFIX_0p90 = 8 and so on."""
    pattern = re.compile(rf"{prefix}_(\d+p\d+)\s*=\s*(\S*)\s*")
    labels = {step_label(rail): rail for rail in STEP_RAILS}
    found = {}
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped.startswith(f"{prefix}_"):
            continue
        match = pattern.fullmatch(stripped)
        if not match or match.group(1) not in labels:
            raise PlotError(f"unparsed line {stripped!r} in {path}")
        rail = labels[match.group(1)]
        if rail in found:
            raise PlotError(f"{prefix} at {rail:.2f} V given twice in {path}")
        if not re.fullmatch(r"-?\d+", match.group(2)):
            raise PlotError(f"unparsed count {match.group(2)!r} in line {stripped!r} in {path}")
        found[rail] = int(match.group(2))
    missing = [f"{prefix}_{step_label(rail)}" for rail in STEP_RAILS if rail not in found]
    if missing:
        raise PlotError(f"no {', '.join(missing)} in {path}")
    return [found[rail] for rail in STEP_RAILS]


def read_steps(folder):
    """Transistor and model counts at tt from the steps bench's log."""
    path = folder / "spec" / "steps" / "tt" / "command.log"
    print(f"plots: reading {path}", flush=True)
    text = read_text(path)
    return {"transistors": step_counts(text, "count", path), "model": step_counts(text, "model_count", path)}


def window_trials(text, path):
    """Width of each trial code (ps, 0 for no window) and the chosen code, from the window bench's log."""
    trial = re.compile(r"trial_code\s*=\s*(\S+)\s+trial_width\s*=\s*(\S+)")
    chosen_line = re.compile(r"trim_code\s*=\s*(\S+)")
    widths, chosen = {}, []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("trial_code"):
            match = trial.fullmatch(stripped)
            if not match:
                raise PlotError(f"unparsed line {stripped!r} in {path}")
            code = whole(match.group(1), "trial code", path)
            width = number(match.group(2), "trial width", path)
            if code not in TRIM_CODES or width < 0:
                raise PlotError(f"trial out of range in {stripped!r} in {path}")
            if code in widths:
                raise PlotError(f"trial code {code} given twice in {path}")
            widths[code] = width
        elif stripped.startswith("trim_code"):
            match = chosen_line.fullmatch(stripped)
            if not match:
                raise PlotError(f"unparsed line {stripped!r} in {path}")
            chosen.append(whole(match.group(1), "trim code", path))
    missing = [str(code) for code in TRIM_CODES if code not in widths]
    if missing:
        raise PlotError(f"no trial of code {', '.join(missing)} in {path}")
    if len(chosen) != 1:
        raise PlotError(f"{len(chosen)} trim_code lines in {path}, expected one")
    if chosen[0] not in TRIM_CODES:
        raise PlotError(f"trim code {chosen[0]} out of range in {path}")
    return [widths[code] for code in TRIM_CODES], chosen[0]


def read_windows(folder):
    """Trial widths and chosen code at each corner; the trials run at VRAIL 1.11 V in every rail's log."""
    found = {}
    for corner in CORNERS:
        path = folder / "spec" / "window" / f"{corner}_vrail_0.9" / "run.log"
        print(f"plots: reading {path}", flush=True)
        found[corner] = window_trials(read_text(path), path)
    return found


def model_sweep(text, path):
    """Rails (V) and calibrated errors (mV) of the model's static sweep."""
    lines = text.splitlines()
    if lines[0].strip() != SWEEP_HEADER:
        raise PlotError(f"header {lines[0]!r} in {path}, expected {SWEEP_HEADER!r}")
    rails, errors = [], []
    for line_number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != 3:
            raise PlotError(f"line {line_number} of {path} has {len(fields)} fields: {line!r}")
        rails.append(number(fields[0], "rail", path))
        whole(fields[1], "count", path)
        errors.append(number(fields[2], "error", path))
    if len(rails) < 2:
        raise PlotError(f"fewer than two rows in {path}")
    if any(later <= earlier for earlier, later in zip(rails, rails[1:])):
        raise PlotError(f"rails do not rise in {path}")
    if abs(rails[0] - SWEEP_FIRST) > 1e-4 or abs(rails[-1] - SWEEP_LAST) > 1e-4:
        raise PlotError(f"sweep runs {rails[0]:.4f} to {rails[-1]:.4f} V in {path}, "
                        f"expected {SWEEP_FIRST:.2f} to {SWEEP_LAST:.2f} V")
    return rails, errors


def model_ranges(text, path):
    """Insensitive ranges as (first, last) rails."""
    try:
        ranges = json.loads(text)
    except json.JSONDecodeError as error:
        raise PlotError(f"unreadable {path}: {error}") from None
    if not isinstance(ranges, list):
        raise PlotError(f"{path} holds no list of ranges")
    found = []
    for entry in ranges:
        if (not isinstance(entry, list) or len(entry) != 2
                or any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in entry)):
            raise PlotError(f"range {entry!r} in {path} is not a pair of rails")
        first, last = float(entry[0]), float(entry[1])
        if not SWEEP_FIRST - 1e-4 <= first <= last <= SWEEP_LAST + 1e-4:
            raise PlotError(f"range {entry!r} in {path} lies outside the sweep or runs backward")
        found.append((first, last))
    return found


def worst_error(rails, errors):
    """Rail and error of the largest error in size."""
    index = max(range(len(errors)), key=lambda position: abs(errors[position]))
    return rails[index], errors[index]


def read_model(folder):
    found = {}
    for corner in CORNERS:
        corner_folder = folder / "spec" / "model" / corner
        sweep_path = corner_folder / "model_sweep.csv"
        ranges_path = corner_folder / "model_ranges.json"
        print(f"plots: reading {sweep_path} and {ranges_path.name}", flush=True)
        rails, errors = model_sweep(read_text(sweep_path), sweep_path)
        found[corner] = {"rails": rails, "errors": errors, "ranges": model_ranges(read_text(ranges_path), ranges_path)}
    return found


# ---- drawings ----

def new_figure():
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axes.grid(True, color="0.88", linewidth=0.6)
    return figure, axes


def draw_counts(counts):
    figure, axes = new_figure()
    axes.plot(STEP_RAILS, counts["transistors"], "o-", color="tab:blue", label="transistors")
    axes.plot(STEP_RAILS, counts["model"], "s--", color="tab:orange", markerfacecolor="none", label="model")
    axes.set_xticks(STEP_RAILS)
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_xlabel("VRAIL (V)")
    axes.set_ylabel("count over 64 windows")
    axes.set_title("64-window count against the rail, tt", fontsize=10)
    axes.legend(loc="upper left")
    return figure


def draw_model_error(model):
    figure, axes = new_figure()
    for corner in CORNERS:
        data = model[corner]
        colour = COLOURS[corner]
        for first, last in data["ranges"]:
            axes.axvspan(first, last, color=colour, alpha=0.18, linewidth=0)
        rail, error = worst_error(data["rails"], data["errors"])
        axes.plot(data["rails"], data["errors"], color=colour, linewidth=0.9,
                  label=f"{corner} (largest {error:+.1f} mV at {rail:.4f} V)")
        axes.plot([rail], [error], "o", color=colour, markerfacecolor="none")
    axes.axhline(0, color="0.4", linewidth=0.6)
    axes.set_xlim(SWEEP_FIRST, SWEEP_LAST)
    axes.set_xlabel("VRAIL (V)")
    axes.set_ylabel("calibrated rail error (mV)")
    axes.set_title("Model rail error over 4096 windows, insensitive ranges shaded", fontsize=10)
    axes.legend(loc="best", fontsize=8)
    return figure


def draw_windows(windows):
    figure, axes = new_figure()
    axes.axhspan(*WINDOW_LIMITS, color="0.93", linewidth=0)
    axes.axhline(WINDOW_AIM, color="0.5", linewidth=0.6, linestyle=":")
    chosen_points = []
    for corner in CORNERS:
        widths, chosen = windows[corner]
        colour = COLOURS[corner]

        # Leave a code without a window out of the line, and mark it on the axis
        shown = [width if width > 0 else math.nan for width in widths]
        axes.plot(TRIM_CODES, shown, "o-", color=colour, markersize=4, label=corner)
        missing = [code for code, width in zip(TRIM_CODES, widths) if width <= 0]
        if missing:
            axes.plot(missing, [0] * len(missing), "x", color=colour, clip_on=False)
        chosen_points.append((chosen, widths[chosen]))

    # Ring the chosen codes
    axes.plot(*zip(*chosen_points), "o", markersize=11, markerfacecolor="none", markeredgecolor="black",
              label="chosen code")
    axes.set_xticks(TRIM_CODES)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("trim code (TRIM[1:0])")
    axes.set_ylabel("window at the ring's gates (ps)")
    axes.set_title("Window against trim code at VRAIL 1.11 V, 150 to 250 ps shaded", fontsize=10)
    axes.legend(loc="lower right", fontsize=8)
    return figure


# ---- output ----

def png_width(path):
    header = Path(path).read_bytes()[:24]
    if len(header) < 24 or header[:8] != b"\x89PNG\r\n\x1a\n":
        raise PlotError(f"{path} is not a PNG")
    return struct.unpack(">I", header[16:20])[0]


def save(figure, path, source):
    # Draw, then reduce to a palette
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    buffer.seek(0)
    picture = Image.open(buffer).convert("RGB").quantize(colors=PALETTE_COLOURS)

    # Record the generator and the run in the file
    text = PngImagePlugin.PngInfo()
    text.add_text("Software", "doc/plots.py")
    text.add_text("Source", source)
    picture.save(path, format="png", optimize=True, pnginfo=text)
    size = Path(path).stat().st_size
    width = png_width(path)
    if size > MAX_BYTES or not WIDTH_RANGE[0] <= width <= WIDTH_RANGE[1]:
        raise PlotError(f"{path} is {size} bytes and {width} px wide, "
                        f"outside {MAX_BYTES} bytes and {WIDTH_RANGE[0]} to {WIDTH_RANGE[1]} px")
    print(f"plots: wrote {path} ({size // 1024} kB, {width} px wide)", flush=True)


PLOTS = {
    "count_vs_rail": (read_steps, draw_counts),
    "model_error": (read_model, draw_model_error),
    "window_vs_trim": (read_windows, draw_windows),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a signoff run's folder.")
    parser.add_argument("folder", nargs="?", default=str(DEFAULT_RUN), help="signoff run folder")
    parser.add_argument("--out", default=str(DOC), help="folder for the PNG files")
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS), help="draw these plots alone")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    out = Path(arguments.out)
    names = arguments.only or list(PLOTS)
    source = f"signoff run folder {folder.resolve()}"

    # Read every input first, so that a bad one leaves no plot half redrawn
    inputs, failures = {}, []
    for name in names:
        try:
            inputs[name] = PLOTS[name][0](folder)
        except PlotError as error:
            failures.append(f"{name}: {error}")
    if failures:
        for failure in failures:
            print(f"plots: {failure}", file=sys.stderr)
        print(f"plots: {len(failures)} of {len(names)} plots lack their inputs; nothing written", file=sys.stderr)
        return 1

    # Draw
    out.mkdir(parents=True, exist_ok=True)
    try:
        for name in names:
            save(PLOTS[name][1](inputs[name]), out / f"{name}.png", source)
    except (PlotError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"plots: {len(names)} plots from {folder}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
