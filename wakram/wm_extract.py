import math
import sys

from wakram import MeasureError, Parser, read_wrdata

HOLD_MIN_V = 0.5  # v(q) - v(qb) at the first point of a cell that holds 1


def trip_point(path, scale, q, qb):
    data = read_wrdata(path)
    sweep = data.column(scale)
    q_values = data.column(q)
    qb_values = data.column(qb)
    if len(sweep) < 2:
        raise MeasureError(f"{path}: a sweep needs at least two points")

    # DIRECTION
    for index in range(1, len(sweep)):
        if not sweep[index] < sweep[index - 1]:
            raise MeasureError(
                f"{path}: {scale} goes from {sweep[index - 1]:g} V to {sweep[index]:g} V "
                f"at point {index + 1}, but the bitline must be swept downward from VDD"
            )

    # HELD STATE
    difference = [high - low for high, low in zip(q_values, qb_values)]
    if difference[0] < 0:
        raise MeasureError(
            f"{path}: swapped bitline polarity, {q} is below {qb} at the first point "
            f"({q_values[0]:g} V against {qb_values[0]:g} V)"
        )
    if difference[0] <= HOLD_MIN_V:
        raise MeasureError(
            f"{path}: the cell does not hold 1 at the first point "
            f"({q} - {qb} = {difference[0]:g} V, more than {HOLD_MIN_V:g} V needed)"
        )

    # CROSSING
    for index in range(1, len(sweep)):
        if difference[index] < 0:
            before = index - 1
            if difference[before] == 0:
                return sweep[before]
            fraction = difference[before] / (difference[before] - difference[index])
            return sweep[before] + fraction * (sweep[index] - sweep[before])
    raise MeasureError(
        f"{path}: the cell never flips between {sweep[0]:g} V and {sweep[-1]:g} V "
        f"(truncated sweep)"
    )


def boosted_min(path, scale, node):
    data = read_wrdata(path)
    data.column(scale)
    values = data.column(node)
    if not values:
        raise MeasureError(f"{path}: column {node!r} is empty")
    return min(values)


def write_margin_mv(trip_v, boosted_min_v):
    for name, value in (("trip point", trip_v), ("boosted minimum", boosted_min_v)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{name} {value!r} is not a finite number")
    return (trip_v - boosted_min_v) * 1000.0



def main(argv=None):
    parser = Parser(
        prog="python3 -m wakram.wm_extract",
        description="Write margin of the bitcell from a bitline sweep and a boosted bitline transient.",
    )
    parser.add_argument("--sweep", required=True, help="wrdata file of the bitline DC sweep")
    parser.add_argument("--q", required=True, help="column of the node that starts high")
    parser.add_argument("--qb", required=True, help="column of the node that starts low")
    parser.add_argument("--boost", required=True, help="wrdata file of the boosted write transient")
    parser.add_argument("--node", required=True, help="column of the boosted bitline")
    args = parser.parse_args(argv)

    try:
        sweep_scale = read_wrdata(args.sweep).scale
        boost_scale = read_wrdata(args.boost).scale
        trip_v = trip_point(args.sweep, sweep_scale, args.q, args.qb)
        margin = write_margin_mv(trip_v, boosted_min(args.boost, boost_scale, args.node))
    except MeasureError as error:
        print(f"wm_extract: {error}", file=sys.stderr)
        return 1

    print(f"wm_mv = {margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
