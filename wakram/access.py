"""Access timing of the whole macro: clock to ready, done and dout, and the held output."""
import sys

from wakram import patterns, post
from wakram.post import BenchError, check_pairs, need, read_figures, read_pairs, read_table

ROW, SELECT = 15, 3
# (cycle, write, row, select, word), as the deck drives them
ACCESSES = [(0, True, ROW, SELECT, 0b0000), (1, False, ROW, SELECT, None),
            (2, True, ROW, SELECT, 0b1111), (3, False, ROW, SELECT, None)]
LATCH_START = 1
HELD_SHARE = 0.2               # of VDD, the most a held dout may move in a write cycle


def read_edges(path, tck):
    rows = read_table(path, 9, "a cycle and eight times")
    edges = {int(round(row[0])): row[1:] for row in rows}
    if sorted(edges) != [access[0] for access in ACCESSES]:
        raise BenchError(f"{path}: cycles {sorted(edges)}, the deck runs {len(ACCESSES)}")
    for cycle, (clk, ready_fall, ready_rise, done, *_) in edges.items():
        start = (cycle + 0.5) * tck
        if not start - 0.2 * tck < clk < start + 0.2 * tck:
            raise BenchError(f"cycle {cycle}: clock edge at {clk:g} s, expected near {start:g} s")
        if not clk < ready_fall < ready_rise < clk + tck:
            raise BenchError(f"cycle {cycle}: ready does not fall and rise within the cycle")
        if not clk < done < ready_rise:
            raise BenchError(f"cycle {cycle}: done not found between the edge and ready")
    return edges


def read_levels(path):
    rows = read_table(path, 1 + 2 * patterns.SLICES, "a cycle and a low and high level per bit")
    return {int(round(row[0])): [(row[1 + 2 * i], row[2 + 2 * i]) for i in range(patterns.SLICES)]
            for row in rows}


def measure(run):
    figures = read_figures(run / "figures.txt")
    vdd, tck = need(figures, "vdd", "tck")

    # END STATE
    start = patterns.checkerboard_start()
    end = {post.cell_name("", r, c): bit
           for (r, c), bit in patterns.sequence_end(start, ACCESSES).items()}
    pairs = read_pairs(run / "pairs.txt")
    check_pairs(pairs, vdd)
    kept = check_pairs([row for row in pairs if not row[0].startswith("xsa")], vdd, end)
    lost = sorted(cell for cell, ok in kept.items() if not ok)
    if lost:
        raise BenchError(f"{len(lost)} cells do not hold the expected end data, first {lost[0]}")

    edges = read_edges(run / "edges.txt", tck)
    levels = read_levels(run / "levels.txt")
    if sorted(levels) != sorted(edges):
        raise BenchError("levels.txt and edges.txt cover different cycles")

    # READS AND HELD OUTPUT
    expected = patterns.sequence_reads(start, ACCESSES)
    word = LATCH_START * 0b1111
    dout, held_move = [], 0.0
    for cycle, write, *_ in ACCESSES:
        clk, _, ready_rise, _, *bit_times = edges[cycle]
        if write:
            for low, high in levels[cycle]:
                held_move = max(held_move, high - low)
            continue
        new = expected[cycle]
        for i, (low, high) in enumerate(levels[cycle]):
            old_bit, new_bit = (word >> i) & 1, (new >> i) & 1
            if old_bit == new_bit:
                raise BenchError(f"cycle {cycle}: dout{i} has no edge to time")
            if high < 0.8 * vdd or low > 0.2 * vdd:
                raise BenchError(f"cycle {cycle}: dout{i} never reaches both rails")
            if not clk < bit_times[i] < ready_rise + tck:
                raise BenchError(f"cycle {cycle}: dout{i} edge not found after the clock")
        dout.append((bit_times, clk, ready_rise))
        word = new
    if held_move > HELD_SHARE * vdd:
        raise BenchError(f"dout moved by {held_move:.3f} V in a write cycle")

    def worst(write, column):
        return max(1e9 * (edges[c][column] - edges[c][0]) for c, w, *_ in ACCESSES if w == write)

    last_dout = [max(times) for times, _, _ in dout]
    return {
        "read_clk_to_dout_ns": max(1e9 * (t - clk) for t, (_, clk, _) in zip(last_dout, dout)),
        "read_clk_to_ready_ns": worst(False, 2),
        "write_clk_to_ready_ns": worst(True, 2),
        "read_clk_to_done_ns": worst(False, 3),
        "write_clk_to_done_ns": worst(True, 3),
        "clk_to_ready_fall_ns": max(1e9 * (edges[c][1] - edges[c][0]) for c in edges),
        "dout_to_ready_ns": min(1e9 * (ready - t) for t, (_, _, ready) in zip(last_dout, dout)),
        "write_dout_move_mv": 1000 * held_move,
    }


def main(argv=None):
    return post.command("python3 -m wakram.access", {"access": measure}, argv)


if __name__ == "__main__":
    sys.exit(main())
