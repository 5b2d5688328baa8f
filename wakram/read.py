import sys

from wakram import post
from wakram.post import BenchError, check_pairs, need, read_figures, read_pairs, read_table
from wakram.sense import bit

BRACKET_MV = 1.5            # the offset bisection ends with this bracket
HALF_SELECTED = 3           # cells of row 15 off the read column in one slice


# READ MARGIN

def read_reads(path):
    """{data: (dv_mv, dout)} of the plain reads of 0 and 1; dv_mv is positive in the read's direction."""
    rows = read_table(path, 3, "data, dv and dout")
    reads = {}
    for data, dv_mv, dout in rows:
        if data not in (0, 1):
            raise BenchError(f"{path}: data {data:g} is neither 0 nor 1")
        if int(data) in reads:
            raise BenchError(f"{path}: two reads of {int(data)}")
        reads[int(data)] = (dv_mv, dout)
    missing = sorted({0, 1} - set(reads))
    if missing:
        raise BenchError(f"{path}: no read of {missing[0]}")
    return reads


def offset_mv(rows, vdd):
    """Switch point of v(rlt) - v(rlc) from the bisection's (dv_mv, dout) rows."""
    if not rows:
        raise BenchError("no offset run")
    rows = sorted(rows)
    bits = [bit(dout, vdd, f"dout at {dv:.2f} mV") for dv, dout in rows]
    for (low, *_), (high, *_) in zip(rows, rows[1:]):
        if high == low:
            raise BenchError(f"two offset runs at {low:.2f} mV")
    if bits != sorted(bits):
        raise BenchError("the offset runs do not decide 0 below and 1 above one switch point")
    if 0 not in bits or 1 not in bits:
        raise BenchError(f"the decision is {bits[0]} at every offset run from {rows[0][0]:.2f} "
                         f"to {rows[-1][0]:.2f} mV, so the switch lies outside")
    i = bits.index(1)
    low, high = rows[i - 1][0], rows[i][0]
    if high - low > BRACKET_MV + 1e-6:
        raise BenchError(f"the switch is bracketed only to {high - low:.2f} mV")
    return 0.5 * (low + high)


def margins_mv(reads, offset, vdd):
    """Margin of each read: its differential at sae less the offset that works against it."""
    margins = {}
    for data, (dv_mv, dout) in sorted(reads.items()):
        decided = bit(dout, vdd, f"dout after the read of {data}")
        if decided != data:
            raise BenchError(f"the read of {data} decided {decided}")
        margins[data] = dv_mv - offset if data else dv_mv + offset
    return margins


def read_margin(run):
    figures = read_figures(run / "figures.txt")
    vdd, sae_missing = need(figures, "vdd", "sae_missing")
    if sae_missing != 0:
        raise BenchError("sae did not rise in a read")
    check_pairs(read_pairs(run / "pairs.txt"), vdd)
    reads = read_reads(run / "reads.txt")
    rows = read_table(run / "offset.txt", 2, "dv and dout")
    offset = offset_mv(rows, vdd)
    margins = margins_mv(reads, offset, vdd)
    return {"margin_mv": min(margins.values()),
            "swing_mv": min(dv for dv, _ in reads.values()),
            "offset_mv": offset}


# HALF-SELECTED CELLS

def half_selected(run):
    """Least storage difference of the half-selected cells, and the highest bitline lift."""
    figures = read_figures(run / "figures.txt")
    vdd, lift = need(figures, "vdd", "lift_mv")
    pairs = read_pairs(run / "pairs.txt")
    check_pairs(pairs, vdd)
    first = {cell: int(a > b) for cell, a, b, *_ in pairs}
    rows = read_table(run / "half.txt", 3, "a cell, its bit and its least difference", names=1)
    if len(rows) != HALF_SELECTED:
        raise BenchError(f"{len(rows)} half-selected cells measured, {HALF_SELECTED} expected")
    for cell, stored, _ in rows:
        if cell not in first:
            raise BenchError(f"no storage pair for {cell}")
        if int(stored) != first[cell]:
            raise BenchError(f"{cell} was measured as holding {int(stored)}, its pair starts at {first[cell]}")
    return {"least_mv": min(least for _, _, least in rows), "lift_mv": lift}


BENCHES = {"read": read_margin, "halfsel": half_selected}


def main(argv=None):
    return post.command("python3 -m wakram.read", BENCHES, argv)


if __name__ == "__main__":
    sys.exit(main())
