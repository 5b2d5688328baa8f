#!/usr/bin/env python3
import argparse
import collections
import pathlib
import re
import sys

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)
CIRCUIT = re.compile(r"^Circuit:", re.MULTILINE)


def last(pattern, text):
    found = pattern.findall(text)
    return float(found[-1]) if found else None


# signoff's folders above a bench's: the configuration, then spec or faults
GROUPS = {"wakram", "core", "spec", "faults"}


def bench_of(log, root):
    parts = [part for part in log.relative_to(root).parts[:-1] if part not in GROUPS]
    return parts[0] if parts else "."


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sum the time of every ngspice run below a root.")
    parser.add_argument("root", nargs="?", default="build/signoff")
    parser.add_argument("--top", type=int, default=8)
    args = parser.parse_args(argv)
    root = pathlib.Path(args.root)
    if not root.is_dir():
        print(f"cpu_total: {root}: no such folder", file=sys.stderr)
        return 1

    # RUN LOGS
    # ngspice's analysis time covers only the last analysis of a deck that runs several, so
    # each run counts by its elapsed time, which is its CPU time on a core of its own.
    seconds_by_bench = collections.Counter()
    runs = collections.Counter()
    silent = []
    for log in sorted(root.rglob("*.log")):
        text = log.read_text(errors="replace")
        if not CIRCUIT.search(text):
            continue
        seconds = last(ELAPSED, text)
        if seconds is None:
            silent.append(log)
            continue
        bench = bench_of(log, root)
        seconds_by_bench[bench] += seconds
        runs[bench] += 1

    # SUMMARY
    reported = sum(runs.values())
    print(f"ngspice runs: {reported + len(silent)}, {reported} reporting their time")
    print(f"ngspice time: {sum(seconds_by_bench.values()) / 60:.1f} min")
    for bench, seconds in seconds_by_bench.most_common(args.top):
        print(f"  {bench:24s} {seconds / 60:7.1f} min in {runs[bench]} runs")
    for log in silent:
        print(f"no rusage: {log}")
    return 0 if reported else 1


if __name__ == "__main__":
    sys.exit(main())
