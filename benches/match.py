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


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])

    # gated windows and the start shifter's delays
    log = simulate(deck("match_gated.sp", folder))
    gated = counting.read_waves(folder / "match_gated")
    width, _ = counting.gated_count(gated, COUNTED_WINDOWS)
    rise, fall = reported(log, "shifter_rise_ps") * 1e-12, reported(log, "shifter_fall_ps") * 1e-12
    print(f"trim_code = {int(reported(log, 'trim_code'))}")
    print(f"shifter_rise_ps = {rise * 1e12:.4g}\nshifter_fall_ps = {fall * 1e12:.4g}")

    # reference window, its length set from the measured shifter delays
    # The long window closes on its own start level, so the start shifter's
    # fall replaces the stop path that closes a gated window.
    length = counting.reference_length(width, COUNTED_WINDOWS, rise, fall)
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
