"""Dynamic write and boosted-column retention figures of the slice bench."""
import sys

from wakram import MeasureError, Parser, read_wrdata
from wakram.post import PAIR_SHARE, BenchError, add_dir_argument, check_pairs, need, read_figures, read_pairs, report

WORDLINE = "v(wl15)"
Q = "v(xcells.xr15c3.q)"
QB = "v(xcells.xr15c3.qb)"
BITLINE = "v(blb3)"
KICK = "v(xgen.ba)"
CLAMP_GATE = "v(xgen.cg)"
DRIVER = "v(wen)"
WRITE_MUX = "v(wsel3)"
PRECHARGE = "v(pch)"
COLUMN_CELLS = 15


def crossing(times, values, level, rising, start=None):
    """First time after start that values cross level in the given direction, or None."""
    for index in range(1, len(times)):
        if start is not None and times[index] <= start:
            continue
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            fraction = (level - before) / (after - before)
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    return None


def last_rise_through_zero(times, values):
    """Time of the last upward zero crossing, after which values stay positive."""
    found = None
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before <= 0 < after:
            fraction = -before / (after - before)
            found = times[index - 1] + fraction * (times[index] - times[index - 1])
    return found


def write_figures(data, vdd, code):
    """Wordline edges, flip and margin of the written cell, and the slice's own edges, in ns and mV."""
    times = data.column(data.scale)
    wordline = data.column(WORDLINE)
    difference = [q - qb for q, qb in zip(data.column(Q), data.column(QB))]
    bitline = data.column(BITLINE)
    least = PAIR_SHARE * vdd

    # WORDLINE PULSE
    rise = crossing(times, wordline, 0.5 * vdd, True)
    if rise is None:
        raise MeasureError(f"{data.path}: the wordline never rises through {0.5 * vdd:.3f} V")
    close = crossing(times, wordline, 0.5 * vdd, False, rise)
    if close is None:
        raise MeasureError(f"{data.path}: the wordline never closes, the run ends at {times[-1] * 1e9:.3f} ns")

    # WRITTEN CELL
    if difference[0] > -least:
        raise MeasureError(f"{data.path}: the written cell does not start at 0 "
                           f"(q - qb = {difference[0]:.3f} V at the first point)")
    # A cell that does not end written never flipped: its margin is the negative time from
    # the wordline close to the end of the run, so it can never pass for a slow flip.
    written = difference[-1] >= least
    flip = last_rise_through_zero(times, difference) if written else None
    if flip is None:
        flip = times[-1]
    out = {"margin_ns": 1e9 * (close - flip),
           "flipped_at_close": int(written and flip < close),
           "close_after_wl_ns": 1e9 * (close - rise)}
    if written:
        out["wl_to_flip_ns"] = 1e9 * (flip - rise)

    # BOOSTED BITLINE
    pulse = [v for t, v in zip(times, bitline) if rise <= t <= close]
    out["depth_mv"] = -1000 * min(pulse)

    # SLICE EDGES
    edges = {"driver_off_after_wl_ns": crossing(times, data.column(DRIVER), 0.5 * vdd, False, rise),
             "write_mux_off_after_wl_ns": crossing(times, data.column(WRITE_MUX), 0.5 * vdd, False, rise),
             "precharge_after_wl_ns": crossing(times, data.column(PRECHARGE), 0.5 * vdd, False, rise)}
    if code > 0:
        clamp_gate = data.column(CLAMP_GATE)
        clamp_off = crossing(times, clamp_gate, 0.5 * vdd, False)
        clamp_on = None if clamp_off is None else crossing(times, clamp_gate, 0.5 * vdd, True, clamp_off)
        edges["clamp_on_after_wl_ns"] = clamp_on
        # A kick that has not fallen through 90% by the clamp's return lands on a clamped node,
        # so the write had no assist. Its figures stand, without the kick's edges.
        kick = crossing(times, data.column(KICK), 0.9 * vdd, False, rise)
        landed = kick is not None and clamp_on is not None and kick < clamp_on
        out["kick_landed"] = int(landed)
        if landed:
            edges["kick_after_wl_ns"] = kick
            edges["release_after_wl_ns"] = crossing(times, data.column(KICK), 0.1 * vdd, True, kick)
    for name, edge in edges.items():
        if edge is None:
            raise MeasureError(f"{data.path}: no edge for {name}")
        out[name] = 1e9 * (edge - rise)
    precharge = edges["precharge_after_wl_ns"]
    isolated = [v for t, v in zip(times, bitline) if close <= t <= precharge]
    if not isolated:
        raise MeasureError(f"{data.path}: no point between the wordline close and precharge")
    out["after_close_min_mv"] = 1000 * min(isolated)
    out["at_precharge_mv"] = 1000 * isolated[-1]
    return out


def column_figures(data, vdd):
    """Least storage difference of the unselected cells on the boosted column, and how many kept."""
    names = data.names[1:]
    if len(names) != COLUMN_CELLS:
        raise MeasureError(f"{data.path}: {len(names)} cells, {COLUMN_CELLS} expected")
    least = PAIR_SHARE * vdd
    lowest = None
    kept = 0
    for name in names:
        values = data.column(name)
        if values[0] < least:
            raise MeasureError(f"{data.path}: {name} is {values[0]:.3f} V at the first point, "
                               f"not the 0 that the column starts from")
        kept += values[-1] >= least
        lowest = min(values) if lowest is None else min(lowest, min(values))
    return {"column_least_mv": 1000 * lowest, "column_kept": kept}


def measure(run):
    figures = read_figures(run / "figures.txt")
    vdd, code = need(figures, "vdd", "code")
    if not vdd > 0:
        raise BenchError(f"VDD {vdd:g} is not positive")
    check_pairs(read_pairs(run / "pairs.txt"), vdd)
    written = read_wrdata(run / "written.txt")
    column = read_wrdata(run / "column.txt")
    if written.column(written.scale) != column.column(column.scale):
        raise BenchError("written.txt and column.txt do not share their time points")
    return {**write_figures(written, vdd, int(round(code))), **column_figures(column, vdd)}


def main(argv=None):
    parser = Parser(prog="python3 -m wakram.dynamic")
    add_dir_argument(parser)
    args = parser.parse_args(argv)
    return report("dynamic", measure, args.dir)


if __name__ == "__main__":
    sys.exit(main())
