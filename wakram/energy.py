"""Write energy of the whole macro split by block group, beside the supply pins' figure."""
import sys

from wakram import post
from wakram.post import BenchError, check_pairs, need, read_figures, read_pairs

GROUPS = ("sequencer", "nbl", "driver", "replica", "decode", "array", "sense")
WORD_CELLS = ("xr15c3", "xr15c7", "xr15c11", "xr15c15")    # word 63, bits 0 to 3
HELD_WORD = 0b1100             # word 63 at the measured edge, as the checkerboard start leaves it
WRITTEN_WORD = 0b0011
SUM_SHARE = 0.01               # most the groups' sum may differ from the pin figure


def measure(run):
    figures = read_figures(run / "figures.txt")
    vdd, tck, ready_fall, ready = need(figures, "vdd", "tck", "ready_fall_s", "ready_s")

    # WRITE INSIDE THE CYCLE
    edge = 1.5 * tck
    if not edge < ready_fall < ready < edge + tck / 2:
        raise BenchError("ready does not fall and rise between the measured edge and the period's end")

    # EVERY CELL OF THE WORD FLIPPED
    # pairs.txt holds each cell at the measured edge and at the last point
    pairs = read_pairs(run / "pairs.txt")
    check_pairs(pairs, vdd)
    bits = {cell: (int(q_edge > qb_edge), int(q_last > qb_last))
            for cell, q_edge, qb_edge, q_last, qb_last in pairs}
    for i, cell in enumerate(WORD_CELLS):
        expected = ((HELD_WORD >> i) & 1, (WRITTEN_WORD >> i) & 1)
        if cell not in bits:
            raise BenchError(f"no storage pair for {cell}")
        if bits[cell] != expected:
            raise BenchError(f"{cell} goes from {bits[cell][0]} to {bits[cell][1]} in the measured write, "
                             f"not from {expected[0]} to {expected[1]}")

    # SPLIT AND PIN FIGURE
    names = [f"{group}_pj" for group in GROUPS]
    out = dict(zip(names, need(figures, *names)))
    out["sum_pj"] = sum(out.values())
    out["pin_pj"], = need(figures, "pin_pj")
    if out["pin_pj"] <= 0:
        raise BenchError(f"pin figure {out['pin_pj']:g} pJ is not positive")
    if abs(out["sum_pj"] - out["pin_pj"]) > SUM_SHARE * out["pin_pj"]:
        raise BenchError(f"the groups add up to {out['sum_pj']:.4g} pJ against {out['pin_pj']:.4g} pJ "
                         "at the pins, so a group is missing or counted twice")
    return out


def main(argv=None):
    return post.command("python3 -m wakram.energy", {"energy": measure}, argv)


if __name__ == "__main__":
    sys.exit(main())
