import math
import os
import pathlib
import re
import statistics
import sys

from model import wakram_model as equations
from model.wakram_model import ModelError
from wakram import MeasureError, timing, write_margin
from wakram.ngspice import RunError, simulate
from wakram.post import BenchError, check_pairs, need, read_figures, read_pairs
from wakram.read import half_selected, read_margin

ROOT = pathlib.Path(__file__).resolve().parent.parent

# RUN COUNTS
# CPU at ss, one core: trip 0.25 to 0.53 s, wm 3.5 to 4.6 s (its trip and boosted decks),
# read 47 to 49 s, halfsel 5 to 7 s a sample, and 17 s for the nbl run. The 113 runs take
# about 5 CPU minutes at tt and at ss.
TRIP_SAMPLES = 64
WM_SAMPLES = 20
READ_SAMPLES = 3
HALF_SAMPLES = 4
NBL_RUNS = (3,)                 # the run also gives the default code, one below

# The macro's wordline pulse at each corner is the dynamic rows' close edge (wakram.timing);
# a corner without one gives no figure.

# BOOSTED NODE
# Nets of the zero-side path during a write of 1 in slice select 3, by cell.
BOOSTED_NETS = {"nbl_gen": {"nbl"}, "write_driver": {"nbl", "wc"}, "column_mux": {"wc", "blb3"}}
COLUMN_CELLS = 16
LIB_LINE = re.compile(r"^\.lib\s+(\S+)\s+((mos|res|cap|hbt)_[a-z]+)\s*$", re.IGNORECASE)
SEED = re.compile(r"\bseed=\d+", re.IGNORECASE)
VALUE = re.compile(r"^([0-9.eE+-]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


# HEADER AND DECKS

def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch sections and the sample's seed."""
    lines, switched, seeded = [], 0, False
    for line in header.splitlines():
        match = LIB_LINE.match(line.strip())
        if match:
            line = f".lib {match.group(1)} {match.group(2)}_mismatch"
            switched += 1
        if line.lower().startswith(".option") and SEED.search(line):
            line = SEED.sub(f"seed={seed}", line)
            seeded = True
        lines.append(line)
    if not switched or not seeded:
        raise RunError("the header holds no kit model section or no seed option to set a mismatch sample")
    return "\n".join(lines) + "\n"


def with_code(header, code):
    text, count = re.subn(r"^\.param\s+nbl_code\s*=\s*\S+", f".param nbl_code={code}", header,
                          flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise RunError("the header sets nbl_code on no line, or on more than one")
    return text


def measure(function, folder):
    try:
        return function(folder)
    except (BenchError, MeasureError) as error:
        raise RunError(f"{folder}: {error}") from None


# CAPACITANCE OF THE BOOSTED NODE

def farads(text):
    match = VALUE.match(text.split("=")[-1])
    if not match or match.group(2).lower()[:1] not in SCALE:
        raise ModelError(f"capacitance {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()[:1]]


def subcircuits(netlist_text):
    cells, name = {}, None
    for line in netlist_text.splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            name = fields[1]
            cells[name] = []
        elif keyword == ".ends":
            name = None
        elif name:
            cells[name].append(fields)
    return cells


def boosted_node(netlist_text):
    """(ballast units, wire fF, column wire fF at nominal) on the boosted node, from the netlist."""
    cells = subcircuits(netlist_text)
    for cell in (*BOOSTED_NETS, "bitcell"):
        if cell not in cells:
            raise ModelError(f"no subcircuit {cell} in the netlist")

    # BALLAST AND BOOST UNITS
    ballast = units = 0
    for fields in cells["nbl_gen"]:
        if fields[0][0].lower() == "x" and "cap_cmim" in fields:
            plus, minus = fields[1], fields[2]
            if plus == minus:
                continue                                   # dummy, both plates on one net
            if "nbl" not in (plus, minus):
                raise ModelError(f"MIM unit {fields[0]} of nbl_gen is not on nbl")
            other = minus if plus == "nbl" else plus
            if other == "vss":
                ballast += 1
            else:
                units += 1
    if units != equations.UNITS:
        raise ModelError(f"{units} boost units in nbl_gen, {equations.UNITS} expected")

    # WIRE
    wire = 0.0
    for cell, nets in BOOSTED_NETS.items():
        for fields in cells[cell]:
            if fields[0][0].lower() == "c" and len(fields) >= 4:
                ends = {fields[1], fields[2]}
                if ends & nets and not ends <= nets:
                    wire += farads(fields[3])
    column = 0.0
    for fields in cells["bitcell"]:
        if fields[0][0].lower() == "x" and "cparasitic" in fields and fields[1] == "blb":
            column += farads(fields[-1])
    if column == 0:
        raise ModelError("no wire load on blb in the bitcell")
    return ballast, 1e15 * wire, 1e15 * column * COLUMN_CELLS


# BLOCK RUNS

def unit_capacitances(folder, header, netlist):
    run = simulate(folder / "unit", "benches/model_unit.sp", header, netlist)
    figures = measure(read_figures, run / "figures.txt")
    for name in ("unit_ff", "wire_ff"):
        if figures.get(name, 0) <= 0:
            raise RunError(f"{run}: no positive {name}")
    return figures["unit_ff"], figures["wire_ff"]


def nbl_depths(folder, header, netlist):
    """{code: depth_mv} of the transistors from the nbl deck, nominal devices.

    The deck's own code-step check is not applied: a column that the kick never takes
    below ground is a valid input here, an assist of no depth.
    """
    depths = {}
    for code in NBL_RUNS:
        run = simulate(folder / f"nbl_code{code}", "benches/nbl.sp", with_code(header, code), netlist)
        try:
            figures = read_figures(run / "figures.txt")
            vdd, ran, depth, lower, lower_depth = need(figures, "vdd", "code", "depth_mv", "lower_code",
                                                       "depth_lower_mv")
            check_pairs(read_pairs(run / "pairs.txt"), vdd)
        except BenchError as error:
            raise RunError(f"{run}: {error}") from None
        if round(ran) != code or round(lower) != code - 1:
            raise RunError(f"{run}: the deck ran codes {ran:g} and {lower:g}, not {code} and {code - 1}")
        depths[code] = max(0.0, depth)
        depths[code - 1] = max(0.0, lower_depth)
    return depths


def samples(folder, name, deck, function, count, header, netlist):
    values = []
    for seed in range(1, count + 1):
        run = simulate(folder / f"{name}_seed{seed}", deck, mismatch_header(header, seed), netlist)
        values.append(measure(function, run))
    return values


def transistor_margins(folder, header, netlist):
    """Mean wm_mv of the wm bench's samples and the deviation of their boosted level.

    Sample n runs the same trip deck under the same seed as the trip point's sample n, so the
    two means share their first WM_SAMPLES trip points.
    """
    margins, boosted = [], []
    for seed in range(1, WM_SAMPLES + 1):
        try:
            figures = write_margin.wm(folder / f"wm_seed{seed}", mismatch_header(header, seed), netlist)
        except (BenchError, MeasureError) as error:
            raise RunError(f"wm sample {seed}: {error}") from None
        margins.append(figures["wm_mv"])
        boosted.append(figures["boosted_min_mv"])
    return mean_sigma(margins, "wm")[0], mean_sigma(boosted, "boosted level")[1]


def mean_sigma(values, what):
    if len(values) < 2:
        raise RunError(f"{what}: {len(values)} samples, two or more needed")
    return statistics.fmean(values), statistics.stdev(values)


# MODEL

def figures_at(corner, vdd, code, unit_ff, wire_ff, node, depths, trip, transistors, read, half, pulse_term):
    ballast, wire, column = node
    node_ff = ballast * unit_ff + wire + column * wire_ff
    ideal = {k: equations.ideal_depth_mv(vdd, k, unit_ff, node_ff) for k in sorted(depths) if k > 0}
    share = equations.fit_droop([ideal[k] for k in ideal], [depths[k] for k in ideal])
    depth = share * equations.ideal_depth_mv(vdd, code, unit_ff, node_ff) if code else 0.0

    trip_mu, trip_sigma = trip
    margin = equations.assisted_margin_mv(trip_mu, depth)
    static = equations.log10_write_failure(trip_mu, trip_sigma, depth)
    dynamic = equations.log10_write_failure(trip_mu, trip_sigma, depth, timing.pulse_ns(corner), pulse_term)
    read_failure = equations.log10_read_failure(*read, *half)
    cell = equations.log10_either(dynamic, read_failure)
    return {
        "wm_error_mv": abs(margin - transistors[0]),
        "wm_model_mv": margin,
        "wm_transistors_mv": transistors[0],
        "wm_error_se_mv": math.sqrt(trip_sigma**2 * (1 / WM_SAMPLES - 1 / TRIP_SAMPLES)
                                    + transistors[1]**2 / WM_SAMPLES),
        "trip_mv": trip_mu,
        "trip_sigma_mv": trip_sigma,
        "depth_model_mv": depth,
        "depth_fit_error_mv": max(abs(share * ideal[k] - depths[k]) for k in ideal),
        "droop_share": share,
        "node_ff": node_ff,
        "unit_ff": unit_ff,
        "write_mu_over_sigma": margin / trip_sigma,
        "write_fail_neg_log10": max(0.0, -static),
        "write_fail_pulse_neg_log10": max(0.0, -dynamic),
        "read_fail_neg_log10": max(0.0, -read_failure),
        "read_mu_over_sigma": read[0] / read[1],
        "half_mu_over_sigma": half[0] / half[1],
        "cell_fail_neg_log10": max(0.0, -cell),
        "array_fail_neg_log10": max(0.0, -equations.log10_array(cell)),
    }


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        code = int(os.environ["SIGNOFF_NBL_CODE"])
    except (KeyError, ValueError) as error:
        print(f"model: no corner to run at ({error})", file=sys.stderr)
        return 1

    try:
        pulse_term = equations.fit_pulse_term(equations.pulse_records(), equations.static_points())
        node = boosted_node(pathlib.Path(netlist).read_text())
        unit_ff, wire_ff = unit_capacitances(folder, header, netlist)
        depths = nbl_depths(folder, header, netlist)
        trip = mean_sigma(samples(folder, "trip", write_margin.SWEEP, write_margin.trip_mv, TRIP_SAMPLES,
                                  header, netlist), "trip point")
        transistors = transistor_margins(folder, header, netlist)
        read = mean_sigma([f["margin_mv"] for f in samples(folder, "read", "benches/read.sp", read_margin,
                                                           READ_SAMPLES, header, netlist)], "read margin")
        half = mean_sigma([f["least_mv"] for f in samples(folder, "halfsel", "benches/halfsel.sp", half_selected,
                                                          HALF_SAMPLES, header, netlist)], "half-selected")
        figures = figures_at(corner, vdd, code, unit_ff, wire_ff, node, depths, trip, transistors,
                             read, half, pulse_term)
    except (RunError, ModelError, timing.TimingError, OSError) as error:
        print(f"model: no figure: {error}", file=sys.stderr)
        return 1

    print(f"pulse_amplitude_mv = {pulse_term[0]:.6g}")
    print(f"pulse_tau_ns = {pulse_term[1]:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
