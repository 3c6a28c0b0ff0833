#!/usr/bin/env python3
# steps bench: 64-window counts at every 60 mV step of the rail

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import counting
from decks import deck, simulate, trim_code

# Each step is its own one-thread ngspice run, so no run holds the bench for long
WORKERS = 4


def one_step(folder, index, code):
    """Run one rail step in a folder of its own and return its waves."""
    volts = counting.step_volts(index)
    step_folder = folder / f"step_{volts}"
    step_folder.mkdir(exist_ok=True)
    simulate(deck("steps.sp", step_folder, f".param trim={code} vstep={volts}"))
    return counting.read_waves(step_folder / "steps")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    code = trim_code(folder)
    print(f"trim_code = {code}")
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = list(pool.map(lambda index: one_step(folder, index, code), range(counting.STEPS)))
    counting.print_figures(counting.steps_figures(runs))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (counting.WaveError, KeyError) as error:
        print(f"steps: {error}", file=sys.stderr)
        sys.exit(1)
