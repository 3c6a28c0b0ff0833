#!/usr/bin/env python3
# toggle counts of the count benches

import sys
from pathlib import Path

import numpy as np

CLEARING_WINDOWS = 4
ALLOWED_ERROR = 2
FIRST_STEP = 0.90
STEP = 0.06
STEPS = 8
HELD_NODES = ("v(xch.en)", "v(xch.xring.h0)", "v(xch.xring.h1)", "v(xch.xring.h2)")
# A reference window may end this much before its span; the match bench's own row holds it to 3 ps
SHORT_REFERENCE = 5e-12
# The start-up benches' supplies settle before this
STARTUP_START = 45e-9


class WaveError(Exception):
    pass


def read_waves(path, columns=("v(en)", "v(tap)")):
    """Time and the named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    names = [name.lower() for name in lines[0].split()]
    wanted = ["time", *columns]
    if names != wanted:
        raise WaveError(f"{path}: columns are {names}, expected {wanted}")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise WaveError(f"{path}: {error}") from None
    if len(rows) < 10 or any(len(row) != len(wanted) for row in rows):
        raise WaveError(f"{path}: too few or ragged rows")
    table = np.array(rows)
    if not np.all(np.diff(table[:, 0]) > 0) or not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: time does not rise, or a value is not finite")
    return {name: table[:, index] for index, name in enumerate(wanted)}


def crossings(time, value, level, rising):
    """Interpolated times where value crosses level in one direction."""
    above = value > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def rising_edges(time, value, low, high):
    """Times at which value passes high after it was last below low."""
    edges, armed = [], value[0] < low
    for moment, level in zip(time, value):
        if armed and level > high:
            edges.append(moment)
            armed = False
        elif level < low:
            armed = True
    return np.array(edges)


def windows(time, enable):
    """(rise, fall) pairs of the enable at half its swing."""
    half = 0.5 * np.max(enable)
    rises, falls = crossings(time, enable, half, True), crossings(time, enable, half, False)
    if len(rises) != len(falls) or np.any(falls <= rises):
        raise WaveError("enable does not start and end low")
    return list(zip(rises, falls))


def tap_edges(waves):
    top = np.max(waves["v(tap)"])
    return rising_edges(waves["time"], waves["v(tap)"], 0.3 * top, 0.7 * top)


def gated_count(waves, counted):
    """Mean width of the counted windows after the clearing ones, and the TAP edges after clearing."""
    found = windows(waves["time"], waves["v(en)"])
    if len(found) != CLEARING_WINDOWS + counted:
        raise WaveError(f"gated run has {len(found)} windows, expected {CLEARING_WINDOWS + counted}")
    width = float(np.mean([fall - rise for rise, fall in found[CLEARING_WINDOWS:]]))
    cleared = found[CLEARING_WINDOWS - 1][1]
    return width, int(np.sum(tap_edges(waves) > cleared))


def reference_count(waves, span):
    """TAP edges in the first span of the long window that follows the clearing windows."""
    found = windows(waves["time"], waves["v(en)"])
    if len(found) != CLEARING_WINDOWS + 1:
        raise WaveError(f"reference run has {len(found)} windows, expected {CLEARING_WINDOWS + 1}")
    start, end = found[-1]
    if end - start < span - SHORT_REFERENCE:
        raise WaveError(f"reference window is {(end - start) * 1e9:.3f} ns, shorter than {span * 1e9:.3f} ns")
    edges = tap_edges(waves)
    return int(np.sum((edges > start) & (edges <= start + span)))


def reference_width(waves):
    """Width of the long window that follows the clearing ones, at half the enable's swing."""
    start, end = windows(waves["time"], waves["v(en)"])[-1]
    return end - start


def match_figures(gated, reference, counted=64):
    """Figures of the match bench from its gated and continuous runs."""
    width, gated_total = gated_count(gated, counted)
    reference_total = reference_count(reference, counted * width)
    error = abs(gated_total - reference_total)
    return {"window_ps": width * 1e12, "gated_count": gated_total, "reference_count": reference_total,
            "count_error": error, "within_2": int(error <= ALLOWED_ERROR),
            "reference_error_ps": (reference_width(reference) - counted * width) * 1e12}


def reference_length(width, counted, probe_level, probe_width):
    """Length of the start level whose window at the gates spans counted windows.

    The start path lengthens a level by a fixed amount at the gates (its
    falling delay less its rising one), which a probe level of known length
    measures, so the level is made shorter by that amount."""
    if not (width > 0 and probe_level > 0 and probe_width > 0):
        raise WaveError(f"window {width}, probe level {probe_level} and its window {probe_width} must be positive")
    return counted * width - (probe_width - probe_level)


def rail_step_figures(moving, low, high, counted=32):
    """Count error of windows whose rail moves in the holds, against static runs at each rail."""
    _, moving_total = gated_count(moving, counted)
    _, low_total = gated_count(low, counted // 2)
    _, high_total = gated_count(high, counted // 2)
    return {"moving_count": moving_total, "low_count": low_total, "high_count": high_total,
            "count_error": abs(moving_total - low_total - high_total)}


def held_edges(waves):
    """Edges held in the ring just before its first window: stages whose held output equals their input."""
    time, enable = waves["time"], waves["v(xch.en)"]
    top = max(np.max(waves[name]) for name in HELD_NODES[1:])
    opening = crossings(time, enable, 0.5 * top, True)
    if not len(opening):
        raise WaveError("no window reaches the ring")
    before = np.nonzero(time < opening[0] - 20e-12)[0]
    if not len(before):
        raise WaveError("the first window opens at the start of the run")
    levels = [waves[name][before[-1]] for name in HELD_NODES[1:]]
    # Held nodes droop and take window-edge kicks, so only a band around mid-rail is undecided
    if any(0.4 * top < level < 0.6 * top for level in levels):
        raise WaveError(f"a held ring node sits mid-rail before the first window: {levels}")
    states = [level > 0.5 * top for level in levels]
    return sum(states[stage] == states[stage - 1] for stage in range(3))


def counter_value(waves, bits=4):
    """Counter state at the end of a run, from Q0 upward."""
    top = max(np.max(waves[f"v(q{bit})"]) for bit in range(bits))
    ending = waves["time"] > waves["time"][-1] - 1e-9
    levels = [float(np.mean(waves[f"v(q{bit})"][ending])) for bit in range(bits)]
    if any(0.2 * top < level < 0.8 * top for level in levels):
        raise WaveError(f"counter bits are not settled at the end: {levels}")
    return sum(1 << bit for bit, level in enumerate(levels) if level > 0.5 * top)


def hold_figures(short, long, counted=16, modulus=16):
    """Count moved by the hold: counter states and TAP edges of the two runs."""
    shift = (counter_value(long) - counter_value(short)) % modulus
    _, short_edges = gated_count(short, counted)
    _, long_edges = gated_count(long, counted)
    return {"count_shift": min(shift, modulus - shift), "ring_shift": abs(long_edges - short_edges),
            "short_count": short_edges}


def step_volts(index):
    """The rail of one step as the steps bench names its file."""
    return f"{FIRST_STEP + STEP * index:.2f}"


def steps_figures(runs, counted=64):
    """Counts and windows at each rail step, and the smallest rise between neighbouring steps."""
    figures, counts = {}, []
    for index, waves in enumerate(runs):
        width, total = gated_count(waves, counted)
        label = step_volts(index).replace(".", "p")
        figures[f"count_{label}"] = total
        figures[f"width_{label}_ps"] = width * 1e12
        counts.append(total)
    figures["min_rise_counts"] = min(later - earlier for earlier, later in zip(counts, counts[1:]))
    return figures


def renamed(waves, prefix="v(xch."):
    """The channel's EN and TAP under the names the counting functions use."""
    return {name.replace(prefix, "v("): value for name, value in waves.items()}


def clkd_to_cnt(waves, first, last):
    """Earliest first change and latest last change of CNT after each rising CLKD from first to last (seconds)."""
    time = waves["time"]
    top = np.max(waves["v(clkd)"])
    edges = [edge for edge in crossings(time, waves["v(clkd)"], 0.5 * top, True) if first <= edge <= last]
    changes = np.sort(np.concatenate([np.concatenate([crossings(time, waves[f"v(cnt{bit})"], 0.5 * top, rising)
                                                      for rising in (True, False)]) for bit in range(4)]))
    earliest, latest = [], []
    for edge, following in zip(edges, edges[1:] + [edges[-1] + (edges[-1] - edges[-2])]):
        moved = changes[(changes > edge) & (changes <= following)]
        if len(moved):
            earliest.append(moved[0] - edge)
            latest.append(moved[-1] - edge)
    if not earliest:
        raise WaveError("CNT never moved after a rising CLKD")
    return min(earliest), max(latest)


def chain_figures(gated, reference, accumulated, counted):
    """Figures of the chain bench: the sequencer's count against the reference and the ring's own edges."""
    channel = renamed(gated)
    width, edges = gated_count(channel, counted)
    reference_total = reference_count(renamed(reference), counted * width)
    figures = {"window_ps": width * 1e12, "accumulated": accumulated, "tap_edges": edges, "reference_count": reference_total,
               "count_error": abs(accumulated - reference_total), "readout_error": abs(accumulated - edges)}
    found = windows(channel["time"], channel["v(en)"])
    try:
        earliest, latest = clkd_to_cnt(gated, found[CLEARING_WINDOWS][0] - 1e-9, found[-1][1] + 4e-9)
    except WaveError as error:
        # A burst that counted nothing has no CLKD-to-CNT delay to give
        print(f"counting: no CLKD-to-CNT delays: {error}", file=sys.stderr)
        return figures
    return figures | {"clkd_cnt_min_ns": earliest * 1e9, "clkd_cnt_max_ns": latest * 1e9}


def after(waves, start):
    """The part of a run from start on, so that a supply ramp's glitches are not taken for windows."""
    keep = waves["time"] >= start
    return {name: value[keep] for name, value in waves.items()}


def startup_figures(orders, reference, counted=16, start=STARTUP_START):
    """Count error of the first burst after each supply order, against one continuous reference."""
    reference = after(renamed(reference), start)
    figures = {}
    for label, waves in orders.items():
        width, total = gated_count(after(renamed(waves), start), counted)
        error = abs(total - reference_count(reference, counted * width))
        figures[f"{label}_count"] = total
        figures[f"{label}_window_ps"] = width * 1e12
        figures[f"{label}_error"] = error
    figures["count_error"] = [figures[f"{label}_error"] for label in orders]
    return figures


def print_figures(figures):
    for name, value in figures.items():
        for one in value if isinstance(value, list) else [value]:
            print(f"{name} = {one:.4g}" if isinstance(one, float) else f"{name} = {one}")


def main(argv):
    if len(argv) != 3:
        raise WaveError("usage: counting.py BENCH FOLDER")
    bench, folder = argv[1], Path(argv[2])
    print(f"counting {bench} in {folder}", file=sys.stderr)
    if bench == "match":
        print_figures(match_figures(read_waves(folder / "match_gated"), read_waves(folder / "match_reference")))
    elif bench == "rail_step":
        print_figures(rail_step_figures(*[read_waves(folder / f"rail_step_{run}") for run in ("moving", "low", "high")]))
    elif bench == "hold":
        columns = ("v(en)", "v(tap)", "v(q0)", "v(q1)", "v(q2)", "v(q3)")
        print_figures(hold_figures(read_waves(folder / "hold_short", columns), read_waves(folder / "hold_long", columns)))
    else:
        raise WaveError(f"no bench {bench}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except WaveError as error:
        print(f"counting: {error}", file=sys.stderr)
        sys.exit(1)
