#!/usr/bin/env python3
"""Dynamic write failures against wordline pulse width, written to doc/pulse_sweep.tsv."""
import argparse
import pathlib
import re
import statistics
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wakram import read_wrdata
from wakram.dynamic import WORDLINE, crossing

OUT = ROOT / "doc" / "pulse_sweep.tsv"
DECK = ROOT / "benches" / "dynamic.sp"
RUNS = ROOT / "build" / "pulse_sweep"
CORNER = "ss"
TEMPERATURE = -40

# MACRO EDGES
# ns after the wordline rise at the farthest cell, at ss and -40 C on the second sequencer, from
# whole-macro flip runs with the extracted core on commit 4234966:
#   0.8 V   signoff sim signoff/wakram.toml flip --corner ss --at vdd=0.8 --at tck_ns=40
#   0.75 V  signoff sim signoff/wakram.toml flip --corner ss --at vdd=0.75 --at tck_ns=40
# At these supplies the access outlasts a 5 ns clock high phase, and the clock's fall ends it
# before the wordline rises, so both runs use a 40 ns period. At 1.08 V the edges are those of
# the dynamic rows at ss (flip at ss, signoff/generated/dynamic_rows.toml); no point runs there,
# because the nominal flip (0.12 ns) is shorter than the least pulse that the slice can make.
MACRO_EDGES = {
    0.80: {"kick_ns": 1.966, "close_ns": 3.836, "driver_off_ns": 3.377, "mux_off_ns": 4.670,
           "clamp_on_ns": 4.254, "precharge_ns": 5.951},
    0.75: {"kick_ns": 2.861, "close_ns": 5.519, "driver_off_ns": 4.891, "mux_off_ns": 6.716,
           "clamp_on_ns": 6.190, "precharge_ns": 8.591},
}
# SLICE LEADS
# ns from each source's edge in benches/dynamic.sp to the edge that the dynamic post reports, on
# the slice at ss and -40 C (python3 scripts/pulse_sweep.py --leads, 4 samples, medians). The
# deck's own leads are those at 1.08 V. The row driver and the NBL generator are gate chains that
# slow down at low supply, so the leads of the wordline and the kick grow several times over.
# Those of the driver, the mux and precharge are the 200 ohm input edges, 0.025 to 0.027 ns at
# both supplies, and keep the deck's 0.03 ns. The close lead is set so that the median pulse of
# the four samples lands on the macro's, because the row driver's rise and fall move together
# under mismatch.
LEADS = {
    0.80: {"wl_lead": 0.609, "close_lead": 0.956, "kick_lead": 1.590, "driver_lead": 0.03, "mux_lead": 0.03,
           "clamp_lead": 0.840, "precharge_lead": 0.03},
    0.75: {"wl_lead": 0.864, "close_lead": 1.349, "kick_lead": 2.260, "driver_lead": 0.03, "mux_lead": 0.03,
           "clamp_lead": 1.210, "precharge_lead": 0.03},
}
# The post's edge for each lead, the macro's edge that it must land on, and the sign of the
# deck's slack on that edge.
LEAD_EDGES = {
    "close_lead": ("close_after_wl_ns", "close_ns", -1),
    "kick_lead": ("kick_after_wl_ns", "kick_ns", 1),
    "driver_lead": ("driver_off_after_wl_ns", "driver_off_ns", -1),
    "mux_lead": ("write_mux_off_after_wl_ns", "mux_off_ns", 1),
    "clamp_lead": ("clamp_on_after_wl_ns", "clamp_on_ns", 1),
    "precharge_lead": ("precharge_after_wl_ns", "precharge_ns", 1),
}
SLACK_NS = 0.05
LEAD_SAMPLES = 4
SAMPLES = 16
LEADS_RUNS = ROOT / "build" / "pulse_leads"

# The wordline rises this long (ns) after the start of the run. The driver and the write mux are
# enabled at 0.3 ns, and at low supply they take about 1.5 ns to bring the zero-side line to
# ground, so the rise comes later there, with the line at ground as in the macro.
WORDLINE_AT = {0.80: 2.0, 0.75: 3.0}

# A shorter pulse moves every edge with the close, and the kick keeps its lead before the close.
# The clamp must not let go before the wordline rises, while the driver still empties the
# zero-side line into the NBL node, so the kick comes no earlier than its lead, less the slack,
# after the rise, which puts the clamp pin's fall at the rise. The clamp's return still moves
# with the close, so at the short closes it can come before the kick has landed. The post then
# scores the write as one without assist and gives no kick edges (clamp_first below).

# SWEEP
# (supply, code, close_ns from long to short); each list starts at the macro's own close and stops
# at the first pulse that fails every sample. The driver lets go 0.51 ns (0.8 V) and 0.68 ns
# (0.75 V) before the close, so the short closes are those where that release meets the cell's
# flip. The code 00 lists run first, since the model's pulse term is fitted from them. Each code
# 10 list holds one close past the one where code 00 fails every sample.
GRID = [
    (0.80, 0, [3.836, 1.3, 1.15, 1.05, 0.95]),
    (0.75, 0, [5.519, 1.7, 1.5, 1.4, 1.3]),
    (0.80, 2, [3.836, 1.3, 1.15, 1.05, 0.95, 0.85]),
    (0.75, 2, [5.519, 1.7, 1.5, 1.4, 1.3, 1.2]),
]
LOW_SUPPLY = 0.80
LOW_SUPPLY_RUNS = ROOT / "build" / "assist_low_supply"
HEADER = ("supply_v", "temperature_c", "code", "close_ns", "pulse_ns", "kick_ns", "driver_off_ns", "samples",
          "failures", "late", "voided", "clamp_first")


def timing(supply, close_ns):
    macro = MACRO_EDGES[supply]
    lead = macro["close_ns"] - macro["kick_ns"]
    earliest = LEADS[supply]["kick_lead"] - SLACK_NS
    edges = {"close_ns": close_ns, "kick_ns": max(earliest, close_ns - lead)}
    for name in ("driver_off_ns", "mux_off_ns", "clamp_on_ns", "precharge_ns"):
        edges[name] = close_ns + macro[name] - macro["close_ns"]

    # The deck's clamp pin is one pulse, so it must return after it falls.
    clamp_falls = edges["kick_ns"] + SLACK_NS - LEADS[supply]["kick_lead"]
    clamp_returns = edges["clamp_on_ns"] + SLACK_NS - LEADS[supply]["clamp_lead"]
    if clamp_returns < clamp_falls + 0.1:
        raise SystemExit(f"{supply:g} V, close {close_ns:g} ns: the clamp pin returns at {clamp_returns:.3f} ns, "
                         f"before it has fallen at {clamp_falls:.3f} ns")
    return edges


def read_post(path):
    figures = {}
    if path.is_file():
        for line in path.read_text().splitlines():
            name, sep, value = line.partition(" = ")
            if sep:
                figures[name.strip()] = float(value)
    return figures


def deck_leads():
    text = DECK.read_text()
    return {name: float(value) for name, value in re.findall(r"(?m)^\.param (\w+_lead) = ([0-9.]+)$", text)}


def simulate(supply, code, close_ns, samples, cores, runs):
    """One point of the bench on every sample; returns the samples' folders."""
    out = runs / f"v{supply:g}_c{code}_p{close_ns:g}"
    command = ["signoff", "sim", "signoff/wakram.toml", "dynamic", "--corner", CORNER,
               "--samples", str(samples), "-j", str(cores), "--out", str(out.relative_to(ROOT)),
               "--at", f"vdd={supply}", "--at", f"temp={TEMPERATURE}", "--at", f"nbl_code={code}"]
    for name, value in timing(supply, close_ns).items():
        command += ["--at", f"{name}={value:.3f}"]
    # A lead equal to the deck's own is left off, because signoff names the run's folder after
    # every parameter given, and all seven leads take the name past 255 characters.
    deck = deck_leads()
    for name, value in LEADS[supply].items():
        if abs(value - deck[name]) > 1e-9:
            command += ["--at", f"{name}={value:.3f}"]
    command += ["--at", f"wl_at_ns={WORDLINE_AT[supply]:g}"]
    # signoff empties its --out folder first, so its own output is kept beside it
    log = out.with_name(out.name + ".log")
    log.parent.mkdir(parents=True, exist_ok=True)
    with log.open("w") as stream:
        subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)

    # Every sample of the point has its own folder; a sample without figures is voided.
    folders = sorted((out / "spec" / "dynamic").glob("*sample_*"))
    if len(folders) != samples:
        raise SystemExit(f"{out}: {len(folders)} sample folders, {samples} expected (see {log})")
    return folders


def run_point(supply, code, close_ns, samples, cores, runs=RUNS):
    folders = simulate(supply, code, close_ns, samples, cores, runs)
    pulses, kicks, drivers, failures, late, voided, clamp_first = [], [], [], 0, 0, 0, 0
    for folder in folders:
        figures = read_post(folder / "post.log")
        if "margin_ns" not in figures or "flipped_at_close" not in figures:
            voided += 1
            continue
        pulses.append(figures["close_after_wl_ns"])
        drivers.append(figures["driver_off_after_wl_ns"])
        if "kick_after_wl_ns" in figures:
            kicks.append(figures["kick_after_wl_ns"])
        if figures.get("kick_landed") == 0:
            clamp_first += 1
        if "wl_to_flip_ns" not in figures:
            failures += 1
        elif figures["flipped_at_close"] != 1:
            late += 1
    pulse = round(statistics.median(pulses), 4) if pulses else "-"
    kick = round(statistics.median(kicks), 4) if kicks else "-"
    driver = round(statistics.median(drivers), 4) if drivers else "-"
    return (supply, TEMPERATURE, code, close_ns, pulse, kick, driver, samples, failures, late, voided, clamp_first)


def write_table(rows, samples):
    lines = ["# Generated by scripts/pulse_sweep.py (make pulse-sweep); edit the script, not this file.",
             f"# Bench dynamic at corner {CORNER} with vdd and temp moved, {samples} mismatch samples a point.",
             "# pulse_ns is the median wordline pulse at the written row (50% to 50%) and kick_ns the median",
             "# kick and driver_off_ns the median driver release after the wordline rise, close_ns the macro's",
             "# close that the bench was given; failures did not end written, late were written after the",
             "# close, voided gave no figure, and clamp_first had the clamp back on before the kick landed",
             "# (written without assist, kick_ns left out).",
             "\t".join(HEADER)]
    lines += ["\t".join(str(value) for value in row) for row in rows]
    OUT.write_text("\n".join(lines) + "\n")


def low_supply(samples, cores):
    """The macro's own pulse at 0.8 V with the assist off and at the default code."""
    close_ns = MACRO_EDGES[LOW_SUPPLY]["close_ns"]
    print("\t".join(HEADER), flush=True)
    rows = []
    for code in (0, 2):
        row = run_point(LOW_SUPPLY, code, close_ns, samples, cores, LOW_SUPPLY_RUNS)
        rows.append(row)
        print("\t".join(str(value) for value in row), flush=True)
    for row in rows:
        print(f"code {row[2]:02b} at {LOW_SUPPLY:g} V: {row[8]} of {row[7]} cells not written, {row[9]} late, "
              f"{row[10]} voided")
    return 0


def wordline_rise_ns(folder, supply):
    written = read_wrdata(folder / "written.txt")
    rise = crossing(written.column(written.scale), written.column(WORDLINE), 0.5 * supply, True)
    return None if rise is None else 1e9 * rise


def measure_leads(samples, cores):
    """Each lead that lands the slice on the macro's edges at its own close, code 10."""
    for supply, leads in LEADS.items():
        macro = MACRO_EDGES[supply]
        found = {name: [] for name in leads}
        misses = {name: [] for name in LEAD_EDGES}
        flips = []
        for folder in simulate(supply, 2, macro["close_ns"], samples, cores, LEADS_RUNS):
            figures = read_post(folder / "post.log")
            rise = wordline_rise_ns(folder, supply)
            if rise is None or any(post not in figures for post, _, _ in LEAD_EDGES.values()):
                print(f"{folder.name}: voided", flush=True)
                continue
            found["wl_lead"].append(leads["wl_lead"] + rise - WORDLINE_AT[supply])
            for name, (post, edge, sign) in LEAD_EDGES.items():
                miss = figures[post] - (macro[edge] + sign * SLACK_NS)
                misses[name].append(miss)
                found[name].append(leads[name] + miss)
            flips.append(figures.get("wl_to_flip_ns", float("nan")))
        print(f"{supply:g} V, given " + ", ".join(f"{name} {value:.3f}" for name, value in leads.items()))
        print("  measured " + ", ".join(f"{name} {statistics.median(values):.3f}"
                                         for name, values in found.items() if values))
        print("  slice less macro (with slack) " + ", ".join(
            f"{name.removesuffix('_lead')} {1000 * statistics.median(values):+.0f} ps"
            for name, values in misses.items() if values))
        print("  flip after the rise " + ", ".join(f"{value:.3f}" for value in flips), flush=True)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/pulse_sweep.py")
    parser.add_argument("--samples", type=int)
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--low-supply", action="store_true",
                        help="run only the macro's own pulse at 0.8 V at codes 00 and 10, and print the counts")
    parser.add_argument("--leads", action="store_true",
                        help="run the macro's own pulse at each supply at code 10 and print the slice's leads")
    args = parser.parse_args(argv)
    if args.leads:
        return measure_leads(args.samples or LEAD_SAMPLES, args.cores)
    args.samples = args.samples or SAMPLES
    if args.low_supply:
        return low_supply(args.samples, args.cores)

    rows = []
    for supply, code, closes in GRID:
        for close_ns in closes:
            row = run_point(supply, code, close_ns, args.samples, args.cores)
            rows.append(row)
            write_table(rows, args.samples)
            print("\t".join(str(value) for value in row), flush=True)
            if row[8] == args.samples:
                break
    return 0


if __name__ == "__main__":
    sys.exit(main())
