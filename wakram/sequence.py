"""Figures of the access-sequence benches: reads, end state and precharge at each edge."""
import sys

from wakram import Parser, patterns, post, sequences
from wakram.post import BenchError, check_pairs, need, read_figures, read_pairs, read_table


def read_levels(path, cycles):
    rows = read_table(path, 1 + patterns.SLICES, f"a cycle and {patterns.SLICES} levels")
    levels = {int(round(cycle)): values for cycle, *values in rows}
    if sorted(levels) != list(range(cycles)):
        raise BenchError(f"{path}: cycles {sorted(levels)} sampled, the run has {cycles}")
    return levels


def read_precharge(path, cycles):
    """Lowest bitline and lowest read line at each edge after the first, and at the end."""
    rows = read_table(path, 3, "a cycle and two levels")
    if sorted(int(round(row[0])) for row in rows) != list(range(1, cycles + 1)):
        raise BenchError(f"{path}: {len(rows)} edges, the run has {cycles}")
    return min(row[1] for row in rows), min(row[2] for row in rows)


def measure(name, run):
    accesses, start, _ = sequences.load(name)
    figures = read_figures(run / "figures.txt")
    vdd, vdda, cycles = need(figures, "vdd", "vdda", "cycles")
    if int(round(cycles)) != len(accesses):
        raise BenchError(f"the deck ran {cycles:g} cycles, the sequence has {len(accesses)}")

    # END STATE
    pairs = read_pairs(run / "pairs.txt")
    check_pairs(pairs, vdd)
    end = {post.cell_name("", r, c): bit for (r, c), bit in patterns.sequence_end(start, accesses).items()}
    kept = check_pairs([row for row in pairs if not row[0].startswith("xsa")], vdd, end)
    lost = sorted(cell for cell, ok in kept.items() if not ok)
    if lost:
        raise BenchError(f"{len(lost)} cells do not hold the expected end data, first {lost[0]}")

    # READS
    expected = patterns.sequence_reads(start, accesses)
    if not expected:
        raise BenchError("the sequence has no read")
    levels = read_levels(run / "reads.txt", len(accesses))
    wrong = sum(post.word_of(levels[cycle], vdd) != word for cycle, word in expected.items())

    bitline_low, readline_low = read_precharge(run / "precharge.txt", len(accesses))
    return {"reads": len(expected), "wrong_reads": wrong,
            "bitline_low_share": bitline_low / vdda, "readline_low_share": readline_low / vdda}


def main(argv=None):
    parser = Parser(prog="python3 -m wakram.sequence")
    parser.add_argument("sequence", choices=sequences.NAMES)
    post.add_dir_argument(parser)
    args = parser.parse_args(argv)
    return post.report(args.sequence, lambda run: measure(args.sequence, run), args.dir)


if __name__ == "__main__":
    sys.exit(main())
