#!/usr/bin/env python3
# chain bench: the sequencer's burst against the continuous reference

import os
import sys
from pathlib import Path

import counting
from decks import deck, reported, simulate, trim_code

# burst length and forced ring state of each case
CASES = {
    "first_burst": {"windows": 32, "forced": ""},
    # Every held ring node starts at the rail, so all three stages hold an edge
    "second_burst": {"windows": 16, "forced": ".ic v(xch.xring.h0)={vrail} v(xch.xring.h1)={vrail} v(xch.xring.h2)={vrail}"
                                              " v(xch.xring.x0)={vrail} v(xch.xring.x1)={vrail} v(xch.xring.x2)={vrail}"},
}


def main(argv):
    case = argv[1] if len(argv) > 1 else "first_burst"
    if case not in CASES:
        raise counting.WaveError(f"no chain case {case}")
    windows, forced = CASES[case]["windows"], CASES[case]["forced"]
    folder = Path(os.environ["SIGNOFF_DIR"])

    code = trim_code(folder)
    print(f"trim_code = {code}")
    log = simulate(deck("chain_gated.sp", folder, f".param trim={code} burst={windows}\n{forced}"))
    if reported(log, "reported_valid") != 1:
        raise counting.WaveError("the sequencer never reported a count")
    columns = ("v(xch.en)", "v(xch.tap)", "v(clkd)", "v(cnt0)", "v(cnt1)", "v(cnt2)", "v(cnt3)")
    gated = counting.read_waves(folder / "chain_gated", columns)
    if forced:
        print(f"edges_at_start = {counting.held_edges(counting.read_waves(folder / 'chain_held', counting.HELD_NODES))}")

    width, _ = counting.gated_count(counting.renamed(gated), windows)
    simulate(deck("chain_reference.sp", folder, f".param tlong={windows * width + 50e-12:.6g}"))
    reference = counting.read_waves(folder / "chain_reference", ("v(xch.en)", "v(xch.tap)"))
    figures = counting.chain_figures(gated, reference, int(reported(log, "reported_count")), windows)
    counting.print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (counting.WaveError, KeyError) as error:
        print(f"chain: {error}", file=sys.stderr)
        sys.exit(1)
