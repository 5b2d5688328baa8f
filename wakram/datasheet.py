"""Figures of the datasheet's own benches: setup and hold, standby current, sense noise."""
import math
import sys

from wakram import post
from wakram.post import BenchError, check_pairs, need, read_figures, read_pairs, read_table

SEARCHES = {0: "setup", 1: "hold"}
STEPS = 10                     # upper bound, lower bound, then eight midpoints
PIN_SLACK_NS = 0.05            # most the pins' times may stray from the sources' through 200 ohm
SETTLED_SHARE = 0.1            # most the idle current may move between the two windows


# SETUP AND HOLD

def bisection(steps):
    """Least passing value of one search, as its pin-to-pin time in ns, and the bracket left.

    steps is [(value_ns, passed, pin_ns)] in run order: the upper bound, the lower bound,
    then each midpoint of the bracket so far.
    """
    if len(steps) != STEPS:
        raise BenchError(f"{len(steps)} runs, the search makes {STEPS}")
    (high, high_passed, high_pin), (low, low_passed, _) = steps[:2]
    if not high_passed:
        raise BenchError(f"the upper bound {high:g} ns fails, so the least value lies above it")
    if low_passed:
        raise BenchError(f"the lower bound {low:g} ns passes, so the least value lies below it")
    if not low < high:
        raise BenchError(f"the lower bound {low:g} ns is not below the upper {high:g} ns")
    for value, _, pin in steps:
        if abs(pin - value) > PIN_SLACK_NS:
            raise BenchError(f"run at {value:g} ns: the pins moved {pin:g} ns apart, so an edge was missed")
    best_pin = high_pin
    for value, passed, pin in steps[2:]:
        if not math.isclose(value, 0.5 * (low + high), abs_tol=1e-4):
            raise BenchError(f"run at {value:g} ns is not the midpoint of {low:g} and {high:g} ns")
        if passed:
            high, best_pin = value, pin
        else:
            low = value
    return best_pin, high - low


def setup_hold(run):
    figures = read_figures(run / "figures.txt")
    need(figures, "vdd")
    rows = read_table(run / "steps.txt", 5, "a search, a value, two flags and a pin time")
    out = {}
    for search, name in SEARCHES.items():
        mine = [row for row in rows if int(round(row[0])) == search]
        if not all(row[3] == 1 for row in mine):
            raise BenchError(f"{name}: the second edge was not accepted in every run")
        if not all(row[2] in (0, 1) for row in mine):
            raise BenchError(f"{name}: a pass flag is neither 0 nor 1")
        least, bracket = bisection([(row[1], row[2] == 1, row[4]) for row in mine])
        out[f"{name}_ns"] = least
        out[f"{name}_bracket_ns"] = bracket
    if len(rows) != STEPS * len(SEARCHES):
        raise BenchError(f"steps.txt holds {len(rows)} runs, not {STEPS * len(SEARCHES)}")
    return out


# STANDBY CURRENT

def standby(run):
    figures = read_figures(run / "figures.txt")
    vdd, core, array, core_early, array_early = need(
        figures, "vdd", "vdd_ua", "vdda_ua", "vdd_early_ua", "vdda_early_ua")
    check_pairs(read_pairs(run / "pairs.txt"), vdd)
    for name, late, early in (("vdd", core, core_early), ("vdda", array, array_early)):
        if late <= 0:
            raise BenchError(f"{name} delivers {late:g} uA, so the macro feeds the supply")
        if abs(early - late) > SETTLED_SHARE * late:
            raise BenchError(f"{name} current moves from {early:g} to {late:g} uA, not settled")
    return {"vdd_ua": core, "vdda_ua": array, "total_ua": core + array}


# SENSE NOISE

def sense_noise(run):
    figures = read_figures(run / "figures.txt")
    vdd, bias, di_t, di_c, gain, total = need(
        figures, "vdd", "sae_bias_v", "di_t_v", "di_c_v", "gain_1mhz", "input_total_v")
    if not 0 < bias <= vdd:
        raise BenchError(f"sae bias {bias:g} V outside 0 to vdd, so no level was kept")
    for name, level in (("di_t", di_t), ("di_c", di_c)):
        if not 0.1 * vdd < level < 0.95 * vdd:
            raise BenchError(f"{name} at {level:.3f} V, so the preamplifier is not evaluating")
    if abs(di_t - di_c) > 0.05 * vdd:
        raise BenchError(f"di_t and di_c differ by {abs(di_t - di_c):.3f} V at equal inputs")
    if gain < 1:
        raise BenchError(f"preamplifier gain {gain:.2f} at 1 MHz, so the inputs do not reach di")
    if total <= 0:
        raise BenchError("no input noise integrated")
    return {"input_noise_uv": 1e6 * total, "preamp_gain": gain, "sae_bias_v": bias}


BENCHES = {"setup_hold": setup_hold, "standby": standby, "sense_noise": sense_noise}


def main(argv=None):
    return post.command("python3 -m wakram.datasheet", BENCHES, argv)


if __name__ == "__main__":
    sys.exit(main())
