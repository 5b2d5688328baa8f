"""Places and routes the sequencer through the stock OpenROAD flow and prints its figures."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
BUILD = ROOT / "build" / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PLATFORM = FLOW_HOME / "platforms" / "ihp-sg13g2"
LIB = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
CORNERS = {
    "slow": LIB / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": LIB / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
RESULTS = BUILD / "results" / "ihp-sg13g2" / "wakram_sequencer" / "base"
LOGS = BUILD / "logs" / "ihp-sg13g2" / "wakram_sequencer" / "base"
FIGURE = re.compile(r"^(\w+) = (-?\d+\.\d+)$")
KEPT = re.compile(r"^kept (\S+) (\S+)$")
FIGURES = ["setup_slack", "hold_slack", "recovery_slack", "removal_slack", "input_setup",
           "input_hold", "clock_to_ready"]


def run(command, log, env=None):
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    if done.returncode != 0:
        sys.exit(f"flow: {command[0]} failed, see {log}")
    return log.read_text()


def route_violations(log=LOGS / "5_2_route.log"):
    found = re.findall(r"Number of violations = (\d+)", log.read_text()) if log.exists() else []
    if not found:
        sys.exit(f"flow: no violation count in {log}")
    return int(found[-1])


def netlist_kept_cells(netlist=ROOT / "build" / "sequencer.json"):
    """{instance: cell type} of every instance kept in the RTL, from the synthesised netlist."""
    module = json.loads(netlist.read_text())["modules"]["sequencer"]
    cells = {name: cell["type"] for name, cell in module["cells"].items()
             if str(cell.get("attributes", {}).get("keep", "0")).strip("0")}
    if not cells:
        sys.exit(f"flow: no kept cell in {netlist}")
    return cells


def corner_figures(corner):
    env = dict(os.environ,
               CORNER_LIB=str(CORNERS[corner]),
               ROUTED_ODB=str(RESULTS / "5_route.odb"),
               WAKRAM_SDC=str(ROOT / "flow" / "sequencer.sdc"),
               RCX_RULES=str(PLATFORM / "rcx_patterns.rules"),
               CORNER_SPEF=str(BUILD / f"sequencer_{corner}.spef"))
    text = run(["openroad", "-no_init", "-threads", "1", "-exit", str(ROOT / "flow" / "sta.tcl")],
               BUILD / f"sta_{corner}.log", env)
    return parse_sta(text, netlist_kept_cells(), corner)


def parse_sta(text, netlist_cells, corner):
    figures = {}
    kept = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
        match = KEPT.match(line.strip())
        if match:
            kept[match.group(1).replace("\\", "")] = match.group(2)
    if kept != netlist_cells:
        sys.exit(f"flow: the routed netlist's kept cells differ from the synthesised netlist's: {kept}")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        sys.exit(f"flow: {corner} corner printed no {', '.join(missing)}")
    return figures


def main():
    # Always from scratch, since the flow's own make sees no change in the constraints.
    shutil.rmtree(BUILD, ignore_errors=True)
    BUILD.mkdir(parents=True)
    (BUILD / "kept_cells.txt").write_text("\n".join(sorted(netlist_kept_cells())) + "\n")
    env = dict(os.environ, LIBERTY=str(LIB / "sg13g2_stdcell_typ_1p20V_25C.lib"), TMPDIR="/tmp")
    run(["yosys", "-q", "-c", str(ROOT / "flow" / "orfs_netlist.tcl")], BUILD / "netlist.log", env)

    env = dict(os.environ, NUM_CORES="1")
    run(["make", "-C", str(FLOW_HOME),
         f"DESIGN_CONFIG={ROOT / 'flow' / 'orfs.mk'}",
         f"WAKRAM_ROOT={ROOT}", f"WORK_HOME={BUILD}", "route"],
        BUILD / "orfs.log", env)

    print(f"route_violations = {route_violations()}")
    for corner in CORNERS:
        figures = corner_figures(corner)
        for name in FIGURES:
            print(f"{name}_{corner}_ns = {figures[name]:.4f}")


if __name__ == "__main__":
    main()
