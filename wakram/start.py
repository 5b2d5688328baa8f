"""Start procedure from a power-up state of the sequencer: ready, the start read and a read back."""
import sys

from wakram import patterns, post
from wakram.post import BenchError, check_pairs, need, read_figures, read_pairs, read_table

CASES = (0, 1, 2, 3)
START_WORD = patterns.start_word(0, 3)   # word 3 (row 0, select 3), read by the start procedure
WRITTEN_WORD = 0b0011
WRITTEN_AT = (15, 3)                     # word 63, written and read back
POWER_UP_AT = (10, 2)                    # word 42, the write the input latches hold at power-up
LEVEL_SHARE = 0.8                        # of VDD, a high level; a low one is under 1 - LEVEL_SHARE
EDGE_WINDOW = 0.2                        # of tck, around the start edge


def read_outputs(path):
    """Levels of dout0 to dout3 after the start read and after the read back."""
    rows = read_table(path, 1 + patterns.SLICES, f"an access and {patterns.SLICES} levels", names=1)
    levels = {name: values for name, *values in rows}
    if sorted(levels) != ["back", "start"] or len(rows) != 2:
        raise BenchError(f"{path}: expected one 'start' and one 'back' row")
    return levels


def word_read(levels, vdd):
    """The word on dout, or None when a bit sits between the rails."""
    word = 0
    for i, level in enumerate(levels):
        if level >= LEVEL_SHARE * vdd:
            word |= 1 << i
        elif level > (1 - LEVEL_SHARE) * vdd:
            return None
    return word


def measure(run):
    figures = read_figures(run / "figures.txt")
    vdd, tck, case, t_clk, t_fall, t_rise, ready_level = need(
        figures, "vdd", "tck", "case", "t_clk", "t_ready_fall", "t_ready_rise", "ready_start")
    if case not in CASES:
        raise BenchError(f"start case {case:g} is not one of {CASES}")
    pairs = read_pairs(run / "pairs.txt")
    check_pairs(pairs, vdd)
    if abs(t_clk - tck) > EDGE_WINDOW * tck:
        raise BenchError(f"start edge at {t_clk:g} s, expected near {tck:g} s")
    levels = read_outputs(run / "reads.txt")

    # CELLS CHANGED OUTSIDE THE TWO WRITTEN WORDS
    written = {cell for word in (WRITTEN_AT, POWER_UP_AT) for cell in patterns.word_cells(*word, 0)}
    kept = {post.cell_name("", *cell): bit for cell, bit in patterns.checkerboard_start().items()
            if cell not in written}
    state = check_pairs([row for row in pairs if row[0] in kept], vdd, kept)

    # READS
    # The start edge is taken when ready falls after it and before the write's edge.
    taken = t_clk < t_fall < 2 * tck
    out = {
        "ready_after_start": int(ready_level >= LEVEL_SHARE * vdd),
        "start_edge_taken": int(taken),
        "start_dout_ok": int(word_read(levels["start"], vdd) == START_WORD),
        "start_read_ok": int(word_read(levels["back"], vdd) == WRITTEN_WORD),
        "other_cells_changed": sum(not ok for ok in state.values()),
    }
    if taken and t_fall < t_rise < 2 * tck:
        out["start_to_ready_ns"] = 1e9 * (t_rise - t_clk)
    return out


def main(argv=None):
    return post.command("python3 -m wakram.start", {"start": measure}, argv)


if __name__ == "__main__":
    sys.exit(main())
