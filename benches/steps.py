#!/usr/bin/env python3
# steps bench: 64-window counts at every 60 mV step of the rail

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import counting
from decks import ROOT, deck, simulate, trim_code

sys.path.insert(0, str(ROOT / "model"))
import characterise  # noqa: E402
import phase  # noqa: E402
import ring_map  # noqa: E402

# Each step is its own one-thread ngspice run, so no run holds the bench for long
WORKERS = 4


def one_step(folder, index, code):
    """Run one rail step in a folder of its own and return its waves."""
    volts = counting.step_volts(index)
    step_folder = folder / f"step_{volts}"
    step_folder.mkdir(exist_ok=True)
    simulate(deck("steps.sp", step_folder, f".param trim={code} vstep={volts}"))
    return counting.read_waves(step_folder / "steps")


def model_counts(folder, code, volts):
    """The model's 64-window counts from the cleared ring, from the block runs that the model bench shares."""
    model_folder = folder / "model"
    model_folder.mkdir(exist_ok=True)
    ring = ring_map.Ring(characterise.shared(model_folder, code))
    return ring.counts(np.array(volts), windows=64)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    code = trim_code(folder)
    print(f"trim_code = {code}")
    volts = [float(counting.step_volts(index)) for index in range(counting.STEPS)]
    with ThreadPoolExecutor(WORKERS + 1) as pool:
        model = pool.submit(model_counts, folder, code, volts)
        runs = list(pool.map(lambda index: one_step(folder, index, code), range(counting.STEPS)))
        figures = counting.steps_figures(runs)
        counts = model.result()

    # model against transistors at each step
    differences = []
    for index, count in enumerate(counts):
        label = counting.step_volts(index).replace(".", "p")
        figures[f"model_count_{label}"] = int(count)
        differences.append(int(count) - figures[f"count_{label}"])
    figures["model_diff_counts"] = max(abs(difference) for difference in differences)
    counting.print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (counting.WaveError, phase.PhaseError, ring_map.ModelError, KeyError) as error:
        print(f"steps: {error}", file=sys.stderr)
        sys.exit(1)
