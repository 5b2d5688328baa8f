import sys

from wakram import post
from wakram.post import BenchError, check_pairs, need, read_figures, read_pairs, read_table

RAIL_SHARE = 0.1            # a decision lies within this share of VDD of a rail
RESOLUTION_MV = 1.0         # half the widest gap allowed around the switch
GAP_SLACK_MV = 0.05         # the measured difference misses the 2 mV grid by a few uV


DIRECTIONS = {1: "rising", -1: "falling"}


def read_decisions(path):
    """{direction: rows of (dv_mv, dout_sense, dout_held) sorted by dv_mv}.

    direction is 1 for the sweep from -60 mV up and -1 for the sweep back down. dv_mv is
    v(rlt) - v(rlc) as sae rises, dout_sense the output while sae is high, and dout_held
    the output after the reset that follows.
    """
    table = read_table(path, 4, "a direction, dv and two levels")
    sweeps = {}
    for direction, *row in table:
        if direction not in DIRECTIONS:
            raise BenchError(f"{path}: direction {direction:g} is neither 1 nor -1")
        sweeps.setdefault(int(direction), []).append(tuple(row))
    if not sweeps:
        raise BenchError(f"{path}: 0 sense events")
    for direction, rows in sweeps.items():
        if len(rows) < 2:
            raise BenchError(f"{path}: {len(rows)} {DIRECTIONS[direction]} sense events, at least 2 needed")
        rows.sort()
        for (low, *_), (high, *_) in zip(rows, rows[1:]):
            if high == low:
                raise BenchError(f"{path}: two {DIRECTIONS[direction]} events at {low:.2f} mV")
    return sweeps


def bit(level, vdd, what):
    if level <= RAIL_SHARE * vdd:
        return 0
    if level >= (1 - RAIL_SHARE) * vdd:
        return 1
    raise BenchError(f"{what} at {level:.3f} V is not within {RAIL_SHARE:.0%} of a rail")


def decisions(rows, vdd):
    """The decision bit at each dv, after checking that the output latch held it."""
    bits = []
    for dv, sense, held in rows:
        decided = bit(sense, vdd, f"dout at {dv:.2f} mV")
        kept = bit(held, vdd, f"dout held after {dv:.2f} mV")
        if kept != decided:
            raise BenchError(f"the output latch lost the decision at {dv:.2f} mV")
        bits.append(decided)
    return bits


def switch_point_mv(rows, vdd):
    """The dv where the decision turns from 0 to 1, halfway between the two events around it."""
    rows = sorted(rows)
    bits = decisions(rows, vdd)
    changes = [i for i in range(1, len(bits)) if bits[i] != bits[i - 1]]
    if not changes:
        raise BenchError(f"the decision is {bits[0]} at every dv from {rows[0][0]:.2f} "
                         f"to {rows[-1][0]:.2f} mV")
    if len(changes) > 1:
        where = ", ".join(f"{rows[i][0]:.2f}" for i in changes)
        raise BenchError(f"the decision is not monotonic in dv, it changes at {where} mV")
    i = changes[0]
    low, high = rows[i - 1][0], rows[i][0]
    if bits[i] == 0:
        raise BenchError(f"the decision turns from 1 to 0 between {low:.2f} and {high:.2f} mV, "
                         f"the wrong polarity")
    if high - low > 2 * RESOLUTION_MV + GAP_SLACK_MV:
        raise BenchError(f"the switch is bracketed only to {high - low:.2f} mV")
    return 0.5 * (low + high)


def offset(run):
    figures = read_figures(run / "figures.txt")
    vdd, events = need(figures, "vdd", "events")
    if not vdd > 0:
        raise BenchError(f"VDD {vdd:g} is not positive")
    check_pairs(read_pairs(run / "pairs.txt"), vdd)
    sweeps = read_decisions(run / "decisions.txt")
    switch = {}
    for direction, name in DIRECTIONS.items():
        rows = sweeps.get(direction, [])
        if len(rows) != int(round(events)):
            raise BenchError(f"{len(rows)} {name} sense events read, the deck ran {events:g}")
        switch[direction] = switch_point_mv(rows, vdd)
    return {"offset_mv": switch[1], "offset_down_mv": switch[-1],
            "hysteresis_mv": switch[1] - switch[-1]}


def main(argv=None):
    return post.command("python3 -m wakram.sense", {"sense": offset}, argv)


if __name__ == "__main__":
    sys.exit(main())
