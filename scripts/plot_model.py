#!/usr/bin/env python3
"""Write failure probability against supply at ss, -40 C: the model and the transistor points."""
import argparse
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import wakram_model as model  # noqa: E402
from wakram.timing import pulse_ns  # noqa: E402

OUT = ROOT / "doc" / "failure_vs_supply.png"
TEMPERATURE = -40.0
SWEEP_PULSE_NS = 0.88           # the pulse sweep's partly failing pulse at 0.8 V
FLOOR = -40                     # log10; deeper tails are drawn at the floor


def read_points(path):
    rows = model.read_tsv(path, ("supply_v", "temperature_c", "trip_mean_mv", "trip_sigma_mv",
                                 "wm_mean_mv", "wm_sigma_mv", "boosted_min_mean_mv"))
    points = []
    for row in rows:
        if model.number(path, row, "temperature_c") != TEMPERATURE:
            continue
        points.append({name: model.number(path, row, name) for name in
                       ("supply_v", "trip_mean_mv", "trip_sigma_mv", "wm_mean_mv", "wm_sigma_mv",
                        "boosted_min_mean_mv")})
    return sorted(points, key=lambda point: point["supply_v"])


def interpolate(points, supply, name):
    for low, high in zip(points, points[1:]):
        if low["supply_v"] <= supply <= high["supply_v"]:
            share = (supply - low["supply_v"]) / (high["supply_v"] - low["supply_v"])
            return low[name] + share * (high[name] - low[name])
    raise ValueError(f"{supply:g} V outside the points")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args()

    points = read_points(model.POINTS)
    term = model.fit_pulse_term(model.pulse_records(), model.static_points())
    top = points[-1]
    # depth is linear in VDD; take it from the transistors' boosted level at the highest supply
    depth_per_volt = -top["boosted_min_mean_mv"] / top["supply_v"]

    # MODEL
    low, high = points[0]["supply_v"], points[-1]["supply_v"]
    supplies = [low + (high - low) * i / 200 for i in range(201)]
    curves = {
        f"model, NBL off, {SWEEP_PULSE_NS:g} ns pulse": (0.0, SWEEP_PULSE_NS, "C1", "--"),
        f"model, NBL off, {pulse_ns('ss'):g} ns pulse": (0.0, pulse_ns("ss"), "C1", "-"),
        f"model, code 10, {pulse_ns('ss'):g} ns pulse": (1.0, pulse_ns("ss"), "C0", "-"),
    }
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=90)
    for label, (assist, pulse, colour, style) in curves.items():
        values = []
        for supply in supplies:
            mu = interpolate(points, supply, "trip_mean_mv")
            sigma = interpolate(points, supply, "trip_sigma_mv")
            depth = assist * depth_per_volt * supply
            values.append(max(FLOOR, model.log10_write_failure(mu, sigma, depth, pulse, term)))
        axes.plot(supplies, values, style, color=colour, label=label)

    # TRANSISTOR POINTS
    # a column that never went below ground gives no assisted margin
    boosted = [p for p in points if p["boosted_min_mean_mv"] < 0]
    axes.plot([p["supply_v"] for p in boosted],
              [max(FLOOR, model.log10_failure(p["wm_mean_mv"], p["wm_sigma_mv"])) for p in boosted],
              "o", color="C0", label="transistors, wm mu/sigma, code 10")
    axes.plot([p["supply_v"] for p in points],
              [max(FLOOR, model.log10_failure(p["trip_mean_mv"], p["trip_sigma_mv"])) for p in points],
              "s", color="C1", mfc="none", label="transistors, trip mu/sigma, NBL off")
    for supply, temperature, pulse, samples, failures in model.pulse_records():
        if abs(pulse - SWEEP_PULSE_NS) > 0.02 or failures == 0:
            continue
        share = failures / samples
        axes.plot([supply], [math.log10(share) if share < 1 else 0.0], "^", color="C3",
                  label=f"transistors, dynamic, {SWEEP_PULSE_NS:g} ns, counted")

    handles, labels = axes.get_legend_handles_labels()
    unique = dict(zip(labels, handles))
    axes.legend(unique.values(), unique.keys(), fontsize=7, loc="lower left")
    axes.set_xlabel("Supply (V)")
    axes.set_ylabel("log10 write failure per cell")
    axes.set_title("ss, -40 C, 16 mismatch samples a point", fontsize=9)
    axes.set_ylim(FLOOR - 1, 1)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
