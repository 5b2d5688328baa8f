"""Figures of the transistor benches, printed only when the run's storage state is sound.

A deck writes its raw measures to figures.txt and the first and last levels of every
storage pair to pairs.txt in its run folder. This module checks both and the ngspice log,
then prints the bench's figures as 'name = value'. On any doubt it prints no figure,
gives the reason on stderr and exits 1.
"""
import math
import os
import pathlib
import sys

from wakram import Parser, patterns
from wakram.storage import check_log

UNIT_FF = 2.17                 # one 1.15 um cap_cmim boost unit with its edge
NODE_FF = 46.0                 # boosted node without the boost units, as planned
UNITS_KICKED = {0: 0, 1: 2, 2: 4, 3: 5}
PAIR_SHARE = 0.8               # least storage pair difference, as a share of VDD
DROOP_SHARE = 0.70             # least peak against the ideal depth: a code short of one unit stays under it


class BenchError(Exception):
    pass


def read_figures(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise BenchError(f"{path}:{number}: expected 'name value', got {line!r}")
        try:
            value = float(fields[1])
        except ValueError:
            raise BenchError(f"{path}:{number}: {fields[1]!r} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{path}:{number}: {fields[0]} is not finite")
        figures[fields[0]] = value
    return figures


def read_table(path, width, what, names=0):
    """Rows of a whitespace table: `names` text fields, then numbers, `width` in all."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != width:
            raise BenchError(f"{path}:{number}: expected {what}, got {line!r}")
        try:
            values = [float(x) for x in fields[names:]]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number in {line!r}") from None
        if not all(math.isfinite(x) for x in values):
            raise BenchError(f"{path}:{number}: not finite in {line!r}")
        rows.append((*fields[:names], *values))
    return rows


def read_pairs(path):
    """Rows of (cell, a_first, b_first, a_last, b_last)."""
    rows = read_table(path, 5, "a cell and four levels", names=1)
    if not rows:
        raise BenchError(f"{path}: no storage pair")
    return rows


def check_pairs(rows, vdd, expected=None):
    """Every pair must be resolved at both ends; expected maps a cell to its last bit."""
    least = PAIR_SHARE * vdd
    for cell, a_first, b_first, a_last, b_last in rows:
        if abs(a_first - b_first) < least:
            raise BenchError(f"{cell}: storage pair differs by {abs(a_first - b_first):.3f} V at the first point")
        if abs(a_last - b_last) < least:
            raise BenchError(f"{cell}: storage pair differs by {abs(a_last - b_last):.3f} V at the last point")
    if expected is not None:
        held = {cell: int(a_last > b_last) for cell, _, _, a_last, b_last in rows}
        missing = sorted(set(expected) - set(held))
        if missing:
            raise BenchError(f"no storage pair for {missing[0]}")
        return {cell: held[cell] == bit for cell, bit in expected.items()}
    return None


def ideal_depth_mv(vdd, code):
    """Depth before droop: VDD*k*Cu/(5*Cu + Cnode)."""
    return 1000 * vdd * UNITS_KICKED[code] * UNIT_FF / (5 * UNIT_FF + NODE_FF)


def need(figures, *names):
    for name in names:
        if name not in figures:
            raise BenchError(f"figure {name} missing from the deck's output")
    return [figures[name] for name in names]


# BENCHES

def nbl(run):
    figures = read_figures(run / "figures.txt")
    vdd, code, depth = need(figures, "vdd", "code", "depth_mv")
    code = int(round(code))
    if code not in UNITS_KICKED:
        raise BenchError(f"code {code} outside 0 to 3")
    check_pairs(read_pairs(run / "pairs.txt"), vdd)
    # a bitline that never goes below ground has no depth
    depth = max(0.0, depth)
    out = {"depth_mv": depth, "ideal_mv": ideal_depth_mv(vdd, code)}
    if code > 0:
        lower, depth_lower = need(figures, "lower_code", "depth_lower_mv")
        if int(round(lower)) != code - 1:
            raise BenchError(f"the lower run is at code {lower:g}, not {code - 1}")
        step = ideal_depth_mv(vdd, code) - ideal_depth_mv(vdd, int(round(lower)))
        rise = depth - max(0.0, depth_lower)
        if rise < 0.5 * step:
            raise BenchError(f"code {code} is {rise:.1f} mV deeper than code {int(lower)}, "
                             f"under half the ideal step of {step:.1f} mV")
        out["step_mv"] = rise
        out["clamp_gate_at_kick_v"] = need(figures, "clamp_gate_at_kick_v")[0]
    for name in ("close_mv", "zero_side_at_clamp_off_mv"):
        if name in figures:
            out[name] = figures[name]
    return out


def leakage(run):
    figures = read_figures(run / "figures.txt")
    vdd, zeros, ones = need(figures, "vdd", "zeros_ua", "ones_ua")
    check_pairs(read_pairs(run / "pairs.txt"), vdd)
    return {"array_ua": max(zeros, ones), "zeros_ua": zeros, "ones_ua": ones}


def cell_name(prefix, row, col):
    return f"{prefix}xr{row}c{col}"


def read_words(path):
    """Rows of (cycle, dout0..dout3) levels sampled at the end of each read cycle."""
    rows = read_table(path, 1 + patterns.SLICES, f"a cycle and {patterns.SLICES} levels")
    return {int(round(cycle)): levels for cycle, *levels in rows}


def word_of(levels, vdd):
    word = 0
    for i, level in enumerate(levels):
        if 0.2 * vdd < level < 0.8 * vdd:
            raise BenchError(f"dout{i} at {level:.3f} V is neither 0 nor 1")
        word |= int(level > 0.5 * vdd) << i
    return word


def checkerboard(run):
    figures = read_figures(run / "figures.txt")
    vdd, write_pj, writes = need(figures, "vdd", "write_pj", "writes")
    cycles = patterns.checkerboard_cycles()
    if int(round(writes)) != sum(1 for c in cycles if c[1]):
        raise BenchError(f"{writes:g} write cycles measured")
    # every word must end as the sequence leaves it: a write that went elsewhere shows here
    end = {cell_name("", r, c): bit for (r, c), bit in patterns.checkerboard_end().items()}
    rows = [(cell.split(".")[-1], *levels) for cell, *levels in read_pairs(run / "pairs.txt")
            if not cell.startswith("xsa")]
    check_pairs(read_pairs(run / "pairs.txt"), vdd)
    kept = check_pairs(rows, vdd, end)
    lost = sorted(cell for cell, ok in kept.items() if not ok)
    if lost:
        raise BenchError(f"{len(lost)} cells do not hold the expected end data, first {lost[0]}")
    reads = read_words(run / "reads.txt")
    words_ok = 0
    for cycle, write, row, select, word in cycles:
        if write:
            continue
        if cycle not in reads:
            raise BenchError(f"no read sampled in cycle {cycle}")
        words_ok += word_of(reads[cycle], vdd) == word
    out = {"words_ok": words_ok, "write_pj": write_pj}
    if need(figures, "edges_missing")[0] != 0:
        raise BenchError("an edge of a write cycle was not found, so its orderings are unknown")
    for name in ("write_phase_to_precharge_ns", "clamp_off_to_kick_ns",
                 "wordline_low_to_release_ns", "zero_side_at_clamp_off_mv",
                 "start_reset_recovery_ns", "start_reset_removal_ns", "stop_before_clock_fall_ns"):
        if name in figures:
            out[name] = figures[name]
    return out


FLIP_EDGES = ("kick_after_wl_ns", "close_after_wl_ns", "release_after_wl_ns", "clamp_on_after_wl_ns",
              "driver_off_after_wl_ns", "write_mux_off_after_wl_ns", "precharge_after_wl_ns",
              "release_to_mux_off_ns")


def flip(run):
    figures = read_figures(run / "figures.txt")
    vdd, first, second, times_ok = need(figures, "vdd", "first_flip_ns", "second_flip_ns", "times_ok")
    if times_ok != 1:
        raise BenchError("a wordline edge or a flip of the farthest cell was not found in its cycle")
    check_pairs(read_pairs(run / "pairs.txt"), vdd)
    out = {"wl_to_flip_ns": max(first, second)}
    zero = [figures[n] for n in ("zero_side_first_mv", "zero_side_second_mv") if n in figures]
    if zero:
        out["zero_side_max_mv"] = max(zero)
    for figure in FLIP_EDGES + ("after_close_min_mv", "at_precharge_mv"):
        if figure in figures:
            out[figure] = figures[figure]
    return out


def disturb(run):
    figures = read_figures(run / "figures.txt")
    vdd, code, depth = need(figures, "vdd", "code", "boosted_depth_mv")
    code = int(round(code))
    # the count means nothing unless the boosted bitlines went as deep as the code kicks
    least = DROOP_SHARE * ideal_depth_mv(vdd, code)
    if depth < least:
        raise BenchError(f"boosted bitlines reach {depth:.1f} mV, under {least:.1f} mV "
                         f"({DROOP_SHARE:.0%} of the ideal depth at code {code})")
    rows = [(cell.split(".")[-1], *levels) for cell, *levels in read_pairs(run / "pairs.txt")]
    half, boosted, written = patterns.disturb_groups()
    name = {cell: cell_name("", *cell) for cell in {**half, **boosted, **written}}
    state = check_pairs(rows, vdd, {name[c]: bit for c, bit in {**half, **boosted, **written}.items()})
    missed = [name[c] for c in written if not state[name[c]]]
    if missed:
        raise BenchError(f"the write itself failed at {missed[0]}")
    out = {"half_selected_kept": sum(state[name[c]] for c in half),
           "boosted_kept": sum(state[name[c]] for c in boosted),
           "boosted_depth_mv": depth}
    for figure in FLIP_EDGES + ("after_close_min_mv", "at_precharge_mv"):
        if figure in figures:
            out[figure] = figures[figure]
    return out


BENCHES = {"nbl": nbl, "leakage": leakage, "checkerboard": checkerboard,
           "flip": flip, "disturb": disturb}


def add_dir_argument(parser):
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")


def report(name, measure, folder):
    """Print the figures of one run, or none and exit status 1 on any doubt."""
    if not folder:
        print("no run folder: set SIGNOFF_DIR or give --dir", file=sys.stderr)
        return 1
    run = pathlib.Path(folder)
    try:
        check_log(run / "run.log")
        figures = measure(run)
    except Exception as error:   # any doubt voids the run
        print(f"{name}: no figure: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


def command(prog, benches, argv=None):
    """The post command of a module: its bench by name (when it has more than one) and --dir."""
    parser = Parser(prog=prog)
    if len(benches) > 1:
        parser.add_argument("bench", choices=sorted(benches))
    add_dir_argument(parser)
    args = parser.parse_args(argv)
    name = args.bench if len(benches) > 1 else next(iter(benches))
    return report(name, benches[name], args.dir)


def main(argv=None):
    return command("python3 -m wakram.post", BENCHES, argv)


if __name__ == "__main__":
    sys.exit(main())
