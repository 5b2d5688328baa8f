"""Write margin of the bitcell: the lone cell's trip point less the boosted column's lowest level."""
import sys

from wakram import MeasureError
from wakram.ngspice import RunError, signoff_run, simulate
from wakram.post import BenchError, check_pairs, need, read_figures, read_pairs
from wakram.wm_extract import boosted_min, trip_point

SWEEP = "benches/trip.sp"               # the sweep of wm and of the model's trip run
STATIC = "benches/trip_static.sp"
BOOST = "benches/wm.sp"


def trip_mv(run):
    """Trip point in mV of the cell alone; it must start holding 1."""
    vdd = read_figures(run / "figures.txt")["vdd"]
    cell, q_first, qb_first, *_ = read_pairs(run / "pairs.txt")[0]
    if q_first - qb_first < 0.8 * vdd:
        raise BenchError(f"{cell} does not start holding 1")
    return 1000 * trip_point(run / "sweep.txt", "v(bl_dut)", "v(xdut.q)", "v(xdut.qb)")


def boosted_mv(run):
    """Lowest level in mV of the boosted column; every cell of it must stay resolved."""
    vdd, = need(read_figures(run / "figures.txt"), "vdd")
    check_pairs(read_pairs(run / "pairs.txt"), vdd)
    return 1000 * boosted_min(run / "boost.txt", "time", "v(blb3)")


def wm(folder, header, netlist):
    """Trip point and boosted level of one sample, each from its own deck under the same header."""
    trip = trip_mv(simulate(folder / "trip", SWEEP, header, netlist))
    lowest = boosted_mv(simulate(folder / "boost", BOOST, header, netlist))
    return {"wm_mv": trip - lowest, "trip_mv": trip, "boosted_min_mv": lowest}


def lag(folder, header, netlist):
    """The sweep's trip point against the static one of the same cell."""
    swept = trip_mv(simulate(folder / "sweep", SWEEP, header, netlist))
    static = trip_mv(simulate(folder / "static", STATIC, header, netlist))
    return {"lag_mv": abs(static - swept), "trip_mv": swept, "static_mv": static}


BENCHES = {"wm": wm, "lag": lag}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m wakram.write_margin {{{','.join(sorted(BENCHES))}}}", file=sys.stderr)
        return 1
    try:
        folder, header, netlist = signoff_run()
        figures = BENCHES[argv[0]](folder, header, netlist)
    except (RunError, BenchError, MeasureError, OSError) as error:
        print(f"{argv[0]}: no figure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
