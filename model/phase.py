# Ring phase from simulated edges

import numpy as np

HELD = ("v(xring.h0)", "v(xring.h1)", "v(xring.h2)")

# Phase is taken from edges away from the window's ends, where the ring runs
# free: from half a period after an open, and up to 0.15 period before a close
SETTLE_PERIODS = 0.5
CLOSE_PERIODS = 0.15
CLOSE_MARGIN = 0.2e-9

# Edge estimates of one phase agree within this in a free-running ring
AGREEMENT = 0.02


class PhaseError(Exception):
    """A run whose edges cannot give a phase."""


def wrap(phase):
    """Phase difference folded into -0.5 to 0.5 periods."""
    return (np.asarray(phase) + 0.5) % 1.0 - 0.5


def circular_mean(phases):
    """Mean of phases on the unit circle, in 0 to 1 periods."""
    angle = 2 * np.pi * np.asarray(phases)
    return (np.arctan2(np.mean(np.sin(angle)), np.mean(np.cos(angle))) / (2 * np.pi)) % 1.0


def crossings(time, value, level, rising):
    """Interpolated times where value crosses level in one direction."""
    above = value > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def read_waves(path, columns):
    """Time and the named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            names = [name.lower() for name in handle.readline().split()]
            table = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise PhaseError(f"{path}: {error}") from None
    wanted = ["time", *columns]
    if names != wanted:
        raise PhaseError(f"{path}: columns are {names}, expected {wanted}")
    if table.shape[0] < 10 or table.shape[1] != len(wanted):
        raise PhaseError(f"{path}: too few or ragged rows")
    if not np.all(np.diff(table[:, 0]) > 0) or not np.all(np.isfinite(table)):
        raise PhaseError(f"{path}: time does not rise, or a value is not finite")
    return {name: table[:, index] for index, name in enumerate(wanted)}


def windows(waves, rail):
    """(open, close) pairs of EN at half the rail."""
    time, enable = waves["time"], waves["v(en)"]
    opens = crossings(time, enable, rail / 2, True)
    closes = crossings(time, enable, rail / 2, False)
    if len(opens) != len(closes) or len(opens) == 0 or np.any(closes <= opens):
        raise PhaseError("EN does not start and end low")
    return list(zip(opens, closes))


def transitions(waves, rail):
    """Every crossing of a held node at half the rail, as (time, kind) sorted by time.

    kind 0 to 5 is node index times two, plus one for a falling edge.
    """
    edges = []
    for node, name in enumerate(HELD):
        for falling in (0, 1):
            times = crossings(waves["time"], waves[name], rail / 2, not falling)
            edges += [(moment, 2 * node + falling) for moment in times]
    edges.sort()
    return np.array([edge[0] for edge in edges]), np.array([edge[1] for edge in edges], dtype=int)


class FreeRun:
    """Period and the phase of each kind of edge, from a window held open for several periods.

    Phase 0 is a rising edge of TAP.
    """

    def __init__(self, waves, rail, window):
        opened, closed = window
        time = waves["time"]
        tap = crossings(time, waves["v(tap)"], rail / 2, True)
        edge_times, kinds = transitions(waves, rail)

        # period from each kind of edge in the settled part of the window
        periods = []
        first = {}
        for kind in range(6):
            times = edge_times[kinds == kind]
            times = times[(times > opened + 0.5e-9) & (times < closed - CLOSE_MARGIN)]
            if len(times) < 3:
                raise PhaseError(f"edge kind {kind}: only {len(times)} edges in the free-running window")
            periods += list(np.diff(times[1:]))
            first[kind] = times[1]
        self.period = float(np.mean(periods))
        if np.std(periods) > 0.01 * self.period:
            raise PhaseError(f"the free-running period spreads by {np.std(periods) / self.period:.1%}")

        # kind offsets against the first settled TAP rise
        settled = tap[(tap > opened + 0.5e-9) & (tap < closed)]
        if len(settled) < 2:
            raise PhaseError("fewer than two TAP rises in the free-running window")
        self.offset = {kind: ((moment - settled[0]) / self.period) % 1.0 for kind, moment in first.items()}

        # slope of each held node at its crossings
        self.edge_times, self.kinds = edge_times, kinds

    def phase_at(self, moment, edge_times, kinds):
        """Phase at a moment, from edges of a free-running stretch, and the spread of the estimates."""
        if len(edge_times) < 2:
            raise PhaseError(f"only {len(edge_times)} edges to take a phase from")
        estimates = [(moment - edge) / self.period + self.offset[kind] for edge, kind in zip(edge_times, kinds)]
        mean = circular_mean(estimates)
        spread = float(np.max(np.abs(wrap(np.array(estimates) - mean))))
        return float(mean), spread


def block_errors(waves, rail, roles):
    """Phase error from each stretch's close to the next readout's open, less the test windows between.

    roles names every window: clear, free, stretch, test or readout. The free
    window gives the period. A stretch's last edges give the phase at which it
    closed and a readout's first edges the phase just after it opened; the
    test windows between them, each of its own width, ran for their widths
    over the period.
    """
    spans = windows(waves, rail)
    if len(spans) != len(roles):
        raise PhaseError(f"{len(spans)} windows for {len(roles)} roles")
    if roles.count("free") != 1 or roles.count("stretch") != roles.count("readout"):
        raise PhaseError("roles need one free window and a readout for every stretch")
    free = FreeRun(waves, rail, spans[roles.index("free")])
    edge_times, kinds = free.edge_times, free.kinds

    def stretch(window):
        opened, closed = window
        inside = (edge_times > opened + SETTLE_PERIODS * free.period) & (edge_times < closed - CLOSE_PERIODS * free.period)
        return edge_times[inside], kinds[inside]

    events, worst, closing, widths = [], 0.0, None, []
    for role, window in zip(roles, spans):
        if role == "stretch":
            times, which = stretch(window)
            late = times > window[1] - 1.0 * free.period
            closing, spread = free.phase_at(window[1], times[late], which[late])
            worst, widths = max(worst, spread), []
        elif role == "test":
            widths.append(window[1] - window[0])
        elif role == "readout":
            if closing is None:
                raise PhaseError("a readout without a stretch before it")
            times, which = stretch(window)
            early = times < window[0] + 1.2 * free.period
            opening, spread = free.phase_at(window[0], times[early], which[early])
            worst = max(worst, spread)
            width = float(sum(widths))
            events.append((closing, float(wrap(opening - closing - width / free.period)), width))
            closing = None
    if worst > AGREEMENT:
        raise PhaseError(f"edge estimates of one phase differ by {worst:.3f} periods")
    return {"period": free.period, "events": events, "spread": worst}


def slopes(waves, rail, window):
    """Mean |dV/dt| of the held nodes where they cross half the rail inside a window."""
    time = waves["time"]
    opened, closed = window
    values = []
    for name in HELD:
        value = waves[name]
        derivative = np.gradient(value, time)
        for rising in (True, False):
            for moment in crossings(time, value, rail / 2, rising):
                if opened + 0.5e-9 < moment < closed - CLOSE_MARGIN:
                    values.append(abs(np.interp(moment, time, derivative)))
    if len(values) < 6:
        raise PhaseError("too few crossings for a slope")
    return float(np.mean(values))


def rises_lost(waves, rail, cleared, window, start, period):
    """Crossings of phase 0 that made no TAP rise, in a free-running window from the cleared ring.

    Phase 0 is a TAP rise, so from the opening phase the ring should make a
    rise at each whole period. The channel counts the TAP rises after the last
    clearing window closes; counted up to half a period past the third
    crossing, they fall short of three by the crossings that made none.
    """
    opened, closed = window
    first = 1.0 - start % 1.0
    moment = opened + (first + 2.5) * period
    if moment > closed - CLOSE_MARGIN:
        raise PhaseError("the free-running window is too short for three crossings of phase 0")
    rises = crossings(waves["time"], waves["v(tap)"], rail / 2, True)
    made = int(np.sum((rises > cleared) & (rises <= moment)))
    if made not in (2, 3):
        raise PhaseError(f"{made} TAP rises where the phase crosses 0 three times")
    return 3 - made
