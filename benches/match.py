#!/usr/bin/env python3
# match bench: 64 gated windows against one continuous window of their length

import os
import sys
from pathlib import Path

import counting
from decks import deck, reported, simulate

COUNTED_WINDOWS = 64
# A reference off by more than this is run once more with its own error taken off
RERUN_ERROR = 1e-12
# Start level of the probe run, long enough that the driver has settled
PROBE_LEVEL = 2e-9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])

    # gated windows and the start shifter's delays
    log = simulate(deck("match_gated.sp", folder))
    gated = counting.read_waves(folder / "match_gated")
    width, _ = counting.gated_count(gated, COUNTED_WINDOWS)
    rise, fall = reported(log, "shifter_rise_ps") * 1e-12, reported(log, "shifter_fall_ps") * 1e-12
    print(f"trim_code = {int(reported(log, 'trim_code'))}")
    print(f"shifter_rise_ps = {rise * 1e12:.4g}\nshifter_fall_ps = {fall * 1e12:.4g}")

    # reference window, its length set from a short probe window of the same deck
    # The long window closes on its own start level, so the start path's fall
    # replaces the stop path that closes a gated window. A 2 ns level gives
    # that path's lengthening of the level at the gates in half the time of a
    # full-length run; a full run still off by more than RERUN_ERROR runs once
    # more with its own error taken off.
    simulate(deck("match_reference.sp", folder, f".param tlong={PROBE_LEVEL:.6g}"))
    probe = counting.reference_width(counting.read_waves(folder / "match_reference"))
    print(f"probe run: a {PROBE_LEVEL * 1e12:.0f} ps level gives {probe * 1e12:.2f} ps", file=sys.stderr)
    length = counting.reference_length(width, COUNTED_WINDOWS, PROBE_LEVEL, probe)
    for attempt in range(2):
        simulate(deck("match_reference.sp", folder, f".param tlong={length:.6g}"))
        reference = counting.read_waves(folder / "match_reference")
        error = counting.reference_width(reference) - COUNTED_WINDOWS * width
        print(f"reference run {attempt + 1}: {error * 1e12:.2f} ps off", file=sys.stderr)
        if abs(error) <= RERUN_ERROR:
            break
        length -= error

    counting.print_figures(counting.match_figures(gated, reference, COUNTED_WINDOWS))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (counting.WaveError, KeyError) as error:
        print(f"match: {error}", file=sys.stderr)
        sys.exit(1)
