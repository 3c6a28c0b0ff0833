#!/usr/bin/env python3
# startup bench: the first burst after each supply order against the continuous reference

import os
import sys
from pathlib import Path

import counting
from decks import deck, simulate, trim_code

COUNTED_WINDOWS = 16
COLUMNS = ("v(xch.en)", "v(xch.tap)")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])

    code = trim_code(folder)
    print(f"trim_code = {code}")
    simulate(deck("startup.sp", folder, f".param trim={code}"))
    orders = {order: counting.read_waves(folder / f"startup_{order}", COLUMNS) for order in ("quiet_first", "rail_first")}

    # reference as long as the wider of the two bursts
    widest = max(counting.gated_count(counting.after(counting.renamed(waves), counting.STARTUP_START), COUNTED_WINDOWS)[0]
                 for waves in orders.values())
    simulate(deck("startup_reference.sp", folder, f".param tlong={COUNTED_WINDOWS * widest + 50e-12:.6g}"))
    reference = counting.read_waves(folder / "startup_reference", COLUMNS)
    counting.print_figures(counting.startup_figures(orders, reference, COUNTED_WINDOWS))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (counting.WaveError, KeyError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
