"""Runs the sequencer's Icarus benches on the RTL and on the synthesised netlist."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
BUILD = ROOT / "build" / "logic"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
MODELS = CELLS / "verilog" / "sg13g2_stdcell.v"
PRIMITIVES = CELLS / "verilog" / "sg13g2_udp.v"
LIBERTY = {
    "slow": CELLS / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "typ": CELLS / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib",
    "fast": CELLS / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
# The slow corner takes the late end of the derate and the fast corner the early one.
DERATE_END = {"slow": "late", "typ": "late", "fast": "early"}
FIGURE = re.compile(r"^(\w+) = (\d+)$", re.M)
MODEL_SEEDS = (2, 3)  # seed 1 is the logic row's own


def run(command, log, env=None):
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    text = log.read_text()
    if done.returncode != 0:
        sys.exit(f"logic: {command[0]} failed, see {log}")
    return text


def write_sdf(corner):
    raw = {}
    for sdf_pass in ("main", "loops"):
        raw[sdf_pass] = BUILD / f"sta_{corner}_{sdf_pass}.sdf"
        env = dict(os.environ, CORNER_LIB=str(LIBERTY[corner]), SDF_FILE=str(raw[sdf_pass]),
                   SDF_PASS=sdf_pass, TECH_LEF=str(CELLS / "lef" / "sg13g2_tech.lef"),
                   CELL_LEF=str(CELLS / "lef" / "sg13g2_stdcell.lef"))
        run(["openroad", "-no_init", "-threads", "1", "-exit", "flow/sdf.tcl"],
            BUILD / f"sdf_{corner}_{sdf_pass}.log", env)
    sdf = BUILD / f"sequencer_{corner}.sdf"
    run([sys.executable, "scripts/icarus_sdf.py", str(raw["main"]), DERATE_END[corner], str(sdf),
         "--fill", str(raw["loops"])], BUILD / f"icarus_sdf_{corner}.log")
    return sdf


def plain_netlist():
    """Copy of the netlist whose escaped instance names are plain, as in its SDF."""
    text = (ROOT / "build" / "sequencer.v").read_text()
    text = re.sub(r"\\(\S+) ", lambda m: re.sub(r"\W", "_", m.group(1)) + " ", text)
    copy = BUILD / "sequencer.v"
    copy.write_text(text)
    return copy


def simulate(name, bench, design, models, sdf=None, plusargs=()):
    image = BUILD / f"{name}.vvp"
    run(["iverilog", "-g2012", "-gspecify", "-o", str(image), *bench, str(design), str(models),
         str(PRIMITIVES)], BUILD / f"{name}_compile.log")
    command = ["vvp", "-n", str(image)] + ([f"+sdf={sdf}"] if sdf else []) + list(plusargs)
    text = run(command, BUILD / f"{name}.log")
    if "SDF ERROR" in text:
        sys.exit(f"logic: {name}: the cell delays were not annotated, see {BUILD / name}.log")
    return {key: int(value) for key, value in FIGURE.findall(text)}


def bench_figures(runs):
    """Each run's failures and checks, then their sum; a run that checked little fails."""
    figures = []
    total = 0
    for name, counts in runs.items():
        if "failures" not in counts or counts.get("checks", 0) < 5000:
            sys.exit(f"logic: {name} printed no failure count or too few checks")
        total += counts["failures"]
        figures += [(f"failures_{name}", counts["failures"]), (f"checks_{name}", counts["checks"])]
    return figures + [("failures", total)]


def reset_figures(runs):
    """Each run's unknown output bits, then the worst of them."""
    figures = []
    worst = 0
    for name, counts in runs.items():
        if "unknown_outputs" not in counts or counts.get("outputs", 0) != 26:
            sys.exit(f"logic: reset {name} printed no count of its 26 output bits")
        worst = max(worst, counts["unknown_outputs"])
        figures.append((f"unknown_outputs_{name}", counts["unknown_outputs"]))
    return figures + [("unknown_outputs", worst)]


def main():
    bench_kind = sys.argv[1] if len(sys.argv) > 1 else "logic"
    BUILD.mkdir(parents=True, exist_ok=True)

    plain = BUILD / "sg13g2_stdcell.v"
    run([sys.executable, "scripts/icarus_models.py", str(MODELS), str(plain)], BUILD / "models.log")
    sdf = {corner: write_sdf(corner) for corner in LIBERTY}
    netlist = plain_netlist()

    # The RTL's kit cells sit in generate scopes that Icarus cannot annotate, so they take
    # their cell type's mean typical delay in the models themselves.
    typical = BUILD / "sg13g2_stdcell_typ.v"
    run([sys.executable, "scripts/icarus_models.py", str(MODELS), str(typical), str(sdf["typ"])],
        BUILD / "models_typ.log")

    if bench_kind in ("logic", "seeds"):
        # "seeds" draws the replica model's timing from other seeds, outside CI; its failures
        # are recorded in the design notes.
        bench = ["benches/logic/sequencer_tb.sv", "benches/logic/array_model.sv"]
        if bench_kind == "logic":
            runs = {"rtl": simulate("rtl", bench, ROOT / "rtl" / "sequencer.sv", typical)}
            prefixes = {"": []}
        else:
            runs = {}
            prefixes = {f"seed{seed}_": [f"+model_seed={seed}"] for seed in MODEL_SEEDS}
        for prefix, plusargs in prefixes.items():
            for corner in LIBERTY:
                name = f"{prefix}netlist_{corner}"
                runs[name] = simulate(name, bench, netlist, plain, sdf[corner], plusargs)
        for name, value in bench_figures(runs):
            print(f"{name} = {value}")
    else:
        bench = ["benches/logic/reset_tb.sv", "benches/logic/array_model.sv"]
        runs = {"rtl": simulate("reset_rtl", bench, ROOT / "rtl" / "sequencer.sv", typical),
                "netlist": simulate("reset_netlist", bench, netlist, plain, sdf["typ"])}
        for name, value in reset_figures(runs):
            print(f"{name} = {value}")


if __name__ == "__main__":
    main()
