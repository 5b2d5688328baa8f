"""Write and read failure probability of the wakram bitcell from its margins' mu and sigma.

Every margin is taken as normal, as in "RAPIDO Testing of Assisted Write and Read operations
for SRAMs", Section 3 (Modeling of bitcells marginalities). A cell fails when its margin is
below zero, so P = Phi(-mu/sigma). The negative bitline shifts the static write margin by its
depth (Section 3.3, equation 1): mu'_WM = mu_WM - NBL, with NBL the negative bitline level.

Probabilities are carried as log10 because a healthy cell sits far below what a float holds.
"""
import csv
import math
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
PULSE_RECORDS = ROOT / "doc" / "pulse_sweep.tsv"
POINTS = ROOT / "doc" / "model_points.tsv"

CELLS = 256
UNITS_KICKED = {0: 0, 1: 2, 2: 4, 3: 5}
UNITS = 5                       # idle units count too: their bottom plates sit at vdd
ASYMPTOTIC_Z = 30.0             # above this erfc underflows, so the tail series takes over


class ModelError(Exception):
    """An input that the model cannot turn into a trustworthy figure."""


def finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} {value!r} is not a finite number")
    return float(value)


def positive(name, value):
    value = finite(name, value)
    if value <= 0:
        raise ModelError(f"{name} {value:g} must be positive")
    return value


# NORMAL TAIL

def log10_failure(mu, sigma):
    """log10 of P(margin < 0) for a normal margin of mean mu and deviation sigma."""
    z = finite("mean", mu) / positive("sigma", sigma)
    if z < ASYMPTOTIC_Z:
        p = 0.5 * math.erfc(z / math.sqrt(2.0))
        return math.log10(p) if p > 0 else -math.inf
    # Mills ratio: Q(z) = phi(z)/z * (1 - 1/z^2 + 3/z^4 - ...)
    log_q = -0.5 * z * z - math.log(z * math.sqrt(2.0 * math.pi)) + math.log1p(-1 / z**2 + 3 / z**4)
    return log_q / math.log(10.0)


def failure(mu, sigma):
    return 10.0 ** log10_failure(mu, sigma)


def log10_either(*log10_probabilities):
    """log10 of the chance that at least one of several independent failures happens."""
    if not log10_probabilities:
        raise ModelError("no probability to combine")
    values = [finite("log10 probability", p) if p != -math.inf else p for p in log10_probabilities]
    if any(p > 0 for p in values):
        raise ModelError("a probability above 1")
    if any(p == 0 for p in values):
        return 0.0
    survive = sum(math.log1p(-10.0 ** p) if p > -12 else -(10.0 ** p) for p in values)
    if survive > -1e-12:
        # every failure is rare: the union is their sum
        top = max(values)
        if top == -math.inf:
            return -math.inf
        return top + math.log10(sum(10.0 ** (p - top) for p in values))
    return math.log10(-math.expm1(survive))


def log10_array(log10_cell, cells=CELLS):
    """log10 of the chance that any of `cells` equal, independent cells fails."""
    if isinstance(cells, bool) or not isinstance(cells, int) or cells < 1:
        raise ModelError(f"cell count {cells!r}")
    p = finite("log10 probability", log10_cell)
    if p > 0:
        raise ModelError("a probability above 1")
    if p == 0:
        return 0.0
    if p < -12:
        return p + math.log10(cells)
    return math.log10(-math.expm1(cells * math.log1p(-10.0 ** p)))


def ppm(log10_probability):
    return 1e6 * 10.0 ** log10_probability


# NEGATIVE BITLINE DEPTH

def ideal_depth_mv(vdd, code, unit_ff, node_ff):
    """Depth before droop: VDD * k*Cu / (5*Cu + Cnode), k units kicked at the code."""
    if code not in UNITS_KICKED:
        raise ModelError(f"code {code!r} outside 0 to 3")
    vdd = positive("vdd", vdd)
    unit_ff = positive("unit capacitance", unit_ff)
    node_ff = positive("node capacitance", node_ff)
    return 1000.0 * vdd * UNITS_KICKED[code] * unit_ff / (UNITS * unit_ff + node_ff)


def fit_droop(ideal_mv, measured_mv):
    """Least-squares share of the ideal depth that the transistors reach, through the origin."""
    if len(ideal_mv) != len(measured_mv) or not ideal_mv:
        raise ModelError("the droop fit needs equal, non-empty lists of ideal and measured depths")
    ideal = [positive("ideal depth", x) for x in ideal_mv]
    measured = [finite("measured depth", y) for y in measured_mv]
    share = sum(x * y for x, y in zip(ideal, measured)) / sum(x * x for x in ideal)
    if share < 0:
        raise ModelError(f"droop share {share:.3f} below 0: the bitline went above ground")
    if share > 1:
        raise ModelError(f"droop share {share:.3f} above 1: the kick reached more than the ideal")
    return share


def assisted_margin_mv(trip_mv, depth_mv):
    """mu'_WM = mu_WM - NBL: the unassisted trip point plus the depth below ground."""
    return finite("trip point", trip_mv) + max(0.0, finite("depth", depth_mv))


# PULSE-WIDTH TERM
# A wordline pulse of tp takes penalty(tp) = A*exp(-tp/tau) off the static margin, so a long
# pulse tends to the static figure and a short one fails more often. A and tau are the
# maximum-likelihood fit of the binomial failure counts of the dynamic records with the
# assist off (code 00), against the static margin of the same corner, temperature and supply
# from the transistor points. Code 10 records are left out: their kick lands after the flip or
# after the close, with the clamp already open, so the static shift does not apply to them.

def pulse_penalty_mv(pulse_ns, amplitude_mv, tau_ns):
    return positive("amplitude", amplitude_mv) * math.exp(-positive("pulse", pulse_ns) / positive("tau", tau_ns))


def read_tsv(path, columns):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise ModelError(f"{path}: no header")
    rows = list(csv.DictReader(lines, delimiter="\t"))
    missing = [c for c in columns if c not in (lines[0].split("\t"))]
    if missing:
        raise ModelError(f"{path}: no column {missing[0]}")
    if not rows:
        raise ModelError(f"{path}: no rows")
    for number, row in enumerate(rows, 2):
        if None in row or any(row[c] is None for c in columns):
            raise ModelError(f"{path}: row {number} has the wrong number of fields")
    return rows


def number(path, row, column):
    try:
        value = float(row[column])
    except ValueError:
        raise ModelError(f"{path}: {column} {row[column]!r} is not a number") from None
    return finite(column, value)


def pulse_records(path=None):
    """(supply_v, temperature_c, pulse_ns, valid samples, failures) of code 00, voided samples left out."""
    path = PULSE_RECORDS if path is None else path
    columns = ("supply_v", "temperature_c", "code", "pulse_ns", "samples", "failures", "voided")
    records = []
    for row in read_tsv(path, columns):
        if row["code"] != "0" or row["pulse_ns"] == "-":
            continue
        samples = int(number(path, row, "samples")) - int(number(path, row, "voided"))
        failures = int(number(path, row, "failures"))
        if samples <= 0:
            continue
        if not 0 <= failures <= samples:
            raise ModelError(f"{path}: {failures} failures of {samples} valid samples")
        records.append((number(path, row, "supply_v"), number(path, row, "temperature_c"),
                        number(path, row, "pulse_ns"), samples, failures))
    if len(records) < 2:
        raise ModelError(f"{path}: {len(records)} usable code 00 records, two needed for the pulse term")
    return records


def static_points(path=None):
    """{(supply_v, temperature_c): (trip mean, trip sigma)} of the transistor points, in mV."""
    path = POINTS if path is None else path
    columns = ("supply_v", "temperature_c", "trip_mean_mv", "trip_sigma_mv")
    points = {}
    for row in read_tsv(path, columns):
        key = (number(path, row, "supply_v"), number(path, row, "temperature_c"))
        points[key] = (number(path, row, "trip_mean_mv"), positive("trip sigma", number(path, row, "trip_sigma_mv")))
    return points


def _log_likelihood(amplitude, tau, records):
    total = 0.0
    for mu, sigma, pulse, samples, failures in records:
        margin = mu - pulse_penalty_mv(pulse, amplitude, tau)
        p = min(max(failure(margin, sigma), 1e-300), 1 - 1e-16)
        total += failures * math.log(p) + (samples - failures) * math.log1p(-p)
    return total


def fit_pulse_term(records, static):
    """(amplitude_mv, tau_ns) that best explain the failure counts, by a log grid search."""
    joined = []
    for supply, temperature, pulse, samples, failures in records:
        if (supply, temperature) not in static:
            raise ModelError(f"no static margin at {supply:g} V and {temperature:g} C for the pulse term")
        mu, sigma = static[(supply, temperature)]
        joined.append((mu, sigma, pulse, samples, failures))
    best = None
    for i in range(121):
        amplitude = 10.0 ** (1.0 + 3.0 * i / 120)         # 10 mV to 10 V
        for j in range(121):
            tau = 10.0 ** (-2.0 + 3.0 * j / 120)          # 10 ps to 10 ns
            score = _log_likelihood(amplitude, tau, joined)
            if best is None or score > best[0]:
                best = (score, amplitude, tau)
    return best[1], best[2]


# CELL FAILURE

def log10_write_failure(trip_mv, trip_sigma_mv, depth_mv, pulse_ns=None, pulse_term=None):
    """Write failure of one cell: the static margin shifted by the depth, less the pulse penalty."""
    margin = assisted_margin_mv(trip_mv, depth_mv)
    if pulse_ns is not None:
        if pulse_term is None:
            raise ModelError("a pulse width needs the fitted pulse term")
        margin -= pulse_penalty_mv(pulse_ns, *pulse_term)
    return log10_failure(margin, trip_sigma_mv)


def log10_read_failure(read_mv, read_sigma_mv, half_mv, half_sigma_mv):
    """Read failure of one cell: a wrong decision, or a flip while half-selected."""
    return log10_either(log10_failure(read_mv, read_sigma_mv), log10_failure(half_mv, half_sigma_mv))
