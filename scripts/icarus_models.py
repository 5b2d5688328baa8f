"""Writes a copy of the kit's standard-cell Verilog models that Icarus can compile."""

import re
import sys
from pathlib import Path

# Icarus rejects ifnone on edge-sensitive paths, and SDF from OpenSTA names plain pin
# pairs, so every path becomes one unconditional (A => X) and the conditions are dropped.
PATH = re.compile(r"^\s*(?:if\s*\(.*\)|ifnone)?\s*\(\s*(?:posedge|negedge)?\s*(\w+)\s*=>\s*\(\s*(\w+)\s*:[^)]*\)\s*\)\s*=\s*\(([^)]*)\)\s*;")


def cell_delays(sdf_text):
    """Mean IOPATH delay of each cell type in an SDF, in ns."""
    delays = {}
    for cell in re.split(r"\(CELL\b", sdf_text)[1:]:
        kind = re.search(r'\(CELLTYPE "(\w+)"\)', cell)
        values = [float(v) for v in re.findall(r"\(IOPATH \S+ \S+ \((-?[\d.]+)\) \((-?[\d.]+)\)\)", cell) for v in v]
        if kind and values:
            delays.setdefault(kind.group(1), []).extend(values)
    return {kind: sum(values) / len(values) for kind, values in delays.items()}


def clean_specify(block, delay=0.0):
    lines = block.splitlines()
    kept = []
    seen = set()
    pending = ""
    for line in lines:
        text = pending + " " + line.strip() if pending else line.strip()
        if re.fullmatch(r"(if\s*\(.*\)|ifnone)", text):
            pending = text
            continue
        pending = ""
        match = PATH.match(text)
        if match:
            pair = (match.group(1), match.group(2))
            if pair not in seen:
                seen.add(pair)
                kept.append(f"\t\t({pair[0]} => {pair[1]}) = ({delay:.4f}, {delay:.4f});")
        elif text.startswith("$"):
            kept.append("\t\t" + text)
    return "\n".join(kept)


def main():
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    text = source.read_text()

    # With an SDF given, each path takes its cell type's mean delay there, for the RTL,
    # whose generate scopes Icarus cannot annotate.
    delays = cell_delays(Path(sys.argv[3]).read_text()) if len(sys.argv) > 3 else {}
    if len(sys.argv) > 3 and not delays:
        sys.exit(f"icarus_models: no cell delay in {sys.argv[3]}")
    modules = []
    for module in re.split(r"(?=^module )", text, flags=re.M):
        name = re.match(r"module (\w+)", module)
        delay = delays.get(name.group(1), 0.0) if name else 0.0
        modules.append(re.sub(r"\bspecify\b(.*?)\bendspecify\b",
                              lambda m: "specify\n" + clean_specify(m.group(1), delay) + "\n\tendspecify",
                              module, flags=re.S))
    text = "".join(modules)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)


if __name__ == "__main__":
    main()
