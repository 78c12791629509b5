"""Movement of the held mirror gates during the search"""
from bench.measure import first_crossing, value_at

TRIALS = 6
SAMPLE_DELAY_CYCLES = 2


def hold_window(time, cal, preset, vdd, clock_period, after=0.0):
    """Start of the hold (CAL rising) and the last trial's sampling edge, in seconds."""
    start = first_crossing(time, cal, vdd / 2, rising=True, after=after)

    # find the trial edges, the first of which comes with CAL
    edges = []
    search_from = start - clock_period / 2
    for _ in range(TRIALS):
        edge = first_crossing(time, preset, vdd / 2, rising=True, after=search_from)
        edges.append(edge)
        search_from = edge + clock_period / 2

    if abs(edges[0] - start) > clock_period / 2:
        raise ValueError(f"first trial at {edges[0]:g} s does not start the hold at {start:g} s")
    end = edges[-1] + SAMPLE_DELAY_CYCLES * clock_period
    if end > time[-1]:
        raise ValueError(f"last sampling edge at {end:g} s lies outside the record")
    return start, end


def pg_drift(time, pg, start, end):
    """PG at end less PG at start, volts."""
    return value_at(time, pg, end) - value_at(time, pg, start)


def largest_move(time, pg, start, end):
    """Largest |PG - PG at start| over start to end, volts."""
    if not start < end:
        raise ValueError(f"empty window {start:g} to {end:g} s")
    held = value_at(time, pg, start)
    inside = [value for moment, value in zip(time, pg) if start < moment < end]
    inside.append(value_at(time, pg, end))
    return max(abs(value - held) for value in inside)
