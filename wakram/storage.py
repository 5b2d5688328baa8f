import math
import re
import sys
from pathlib import Path

from wakram import MeasureError, Parser, read_wrdata

SPLIT_FRACTION = 0.8  # of VDD, the least split of a storage pair

# NGSPICE 45 LOG WORDS
# Every rung of the operating point ladder is reported only as a note or warning.
# A failed gmin stepping alone is harmless because source stepping may still reach
# a true DC solution, so only what follows it counts.
_FAILED = [
    re.compile(pattern, re.IGNORECASE)
    for pattern in (
        r"Transient op failed",
        r"operating point could not be simulated",
        r"DC solution failed",
        r"Transient solution failed",
        r"simulation\(s\) aborted",
        r"Timestep too small",
    )
]
_FALLBACK = [
    re.compile(pattern, re.IGNORECASE)
    for pattern in (r"Transient op started", r"Transient op finished")
]
_SOURCE_STEPPING_FAILED = re.compile(r"source stepping failed", re.IGNORECASE)
_CIRCUIT = re.compile(r"^Circuit:", re.MULTILINE)


def check_pairs(path, pairs, vdd):
    if not isinstance(vdd, (int, float)) or not math.isfinite(vdd) or vdd <= 0:
        raise MeasureError(f"VDD {vdd!r} is not a positive number")
    if not pairs:
        raise MeasureError(f"{path}: no storage pair to check")

    data = read_wrdata(path)
    limit = SPLIT_FRACTION * vdd
    for first, second in pairs:
        first_values = data.column(first)
        second_values = data.column(second)
        for label, index in (("first", 0), ("last", -1)):
            split = abs(first_values[index] - second_values[index])
            if split < limit:
                raise MeasureError(
                    f"{path}: pair {first} {second} is split by only {split:.3f} V at the "
                    f"{label} time point ({data.column(data.scale)[index]:g} s), "
                    f"{limit:.3f} V needed"
                )


def check_log(path):
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    if not text.strip():
        raise MeasureError(f"{path}: empty log")
    if not _CIRCUIT.search(text):
        raise MeasureError(f"{path}: no 'Circuit:' line, so this is no ngspice simulation log")

    lines = text.splitlines()
    found = _first_line(lines, _FAILED)
    if found:
        raise MeasureError(f"{path}: operating point or simulation failed, {found}")
    found = _first_line(lines, _FALLBACK)
    if found:
        raise MeasureError(f"{path}: operating point fell back to a transient one, {found}")
    found = _first_line(lines, [_SOURCE_STEPPING_FAILED])
    if found:
        raise MeasureError(f"{path}: operating point failed, {found}")


def _first_line(lines, patterns):
    for number, line in enumerate(lines, start=1):
        if any(pattern.search(line) for pattern in patterns):
            return f"line {number}: {line.strip()}"
    return None



def main(argv=None):
    parser = Parser(
        prog="python3 -m wakram.storage",
        description="Check that a bench kept its storage pairs split and its operating point sound.",
    )
    parser.add_argument("--data", required=True, help="wrdata file of the transient")
    parser.add_argument("--log", required=True, help="ngspice log of the same run")
    parser.add_argument("--vdd", required=True, type=float, help="supply voltage in volts")
    parser.add_argument(
        "--pair", required=True, nargs=2, action="append", metavar=("A", "B"),
        help="columns of one storage pair, repeated for every pair",
    )
    args = parser.parse_args(argv)

    try:
        check_log(args.log)
        check_pairs(args.data, [tuple(pair) for pair in args.pair], args.vdd)
    except MeasureError as error:
        print(f"storage: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
