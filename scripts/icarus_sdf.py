"""Turns an SDF written by OpenSTA into one that Icarus reads, at one end of the derate."""

import re
import sys
from pathlib import Path


def blocks(text, start):
    """Yields (begin, end) of each balanced block that opens with start."""
    position = 0
    while True:
        begin = text.find(start, position)
        if begin < 0:
            return
        depth = 0
        for index in range(begin, len(text)):
            if text[index] == "(":
                depth += 1
            elif text[index] == ")":
                depth -= 1
                if depth == 0:
                    yield begin, index + 1
                    position = index + 1
                    break
        else:
            raise ValueError(f"unbalanced block at {begin}")


def plain_name(name):
    return re.sub(r"\W", "_", name)


IOPATH = re.compile(r"\(IOPATH (\S+) (\S+) ((?:\([^()]*\)\s*)+)\)")


def unset(values):
    """True for an IOPATH whose every delay is zero, which OpenSTA writes for an arc it did not time."""
    numbers = re.findall(r"-?[\d.]+", values.replace("::", " "))
    return all(float(number) == 0 for number in numbers)


def instance_paths(text):
    """{(instance, from, to): [values, ...]}, the values in file order."""
    paths = {}
    for begin, end in blocks(text, "(CELL\n"):
        cell = text[begin:end]
        instance = re.search(r"\(INSTANCE ?(\S*)\)", cell).group(1)
        for source, target, values in IOPATH.findall(cell):
            paths.setdefault((instance, source, target), []).append(values.strip())
    return paths


def fill(text, other):
    """text with each untimed IOPATH taken from the same arc of the same instance in other."""
    spare = instance_paths(other)
    pieces = []
    position = 0
    for begin, end in blocks(text, "(CELL\n"):
        cell = text[begin:end]
        instance = re.search(r"\(INSTANCE ?(\S*)\)", cell).group(1)
        seen = {}

        def take(match):
            source, target, values = match.groups()
            key = (instance, source, target)
            index = seen[key] = seen.get(key, -1) + 1
            if not unset(values):
                return match.group(0)
            choices = spare.get(key, [])
            if index >= len(choices) or unset(choices[index]):
                raise ValueError(f"{instance} {source} -> {target} has no delay in either SDF")
            return f"(IOPATH {source} {target} {choices[index]})"

        pieces.append(text[position:begin] + IOPATH.sub(take, cell))
        position = end
    return "".join(pieces) + text[position:]


def convert(text, end, rtl=False):
    if "(DELAYFILE" not in text or "(IOPATH" not in text:
        raise ValueError("not an SDF with cell delays")
    cells = [text[b:e] for b, e in blocks(text, "(CELL\n")]

    # The top cell holds only wire delays, which are zero without placement, and Icarus
    # stops on its port-to-pin names. Timing checks are not simulated.
    kept = []
    for cell in cells:
        if '(CELLTYPE "sequencer")' in cell:
            continue
        cell = re.sub(r"\s*\(TIMINGCHECK.*?\n  \)", "", cell, flags=re.S)
        instance = re.search(r"\(INSTANCE (\S+)\)", cell).group(1)
        for source, target, values in IOPATH.findall(cell):
            if unset(values):
                raise ValueError(f"{instance} {source} -> {target} has no delay")
        if not rtl:
            # Icarus splits escaped names at their dots, so they get plain names here and in
            # the netlist's copy.
            cell = cell.replace(instance, plain_name(instance.replace("\\", "")))
        else:
            # The RTL holds only the kit cells that it instantiates, inside generate scopes.
            if instance.startswith("_"):
                continue
            cell = cell.replace("\\", "")
        kept.append(cell)
    if not kept:
        raise ValueError("no cell in the SDF")

    pick = 0 if end == "early" else 1
    body = "\n ".join(kept)
    body = re.sub(r"\((-?[\d.]+)::(-?[\d.]+)\)", lambda m: f"({m.group(pick + 1)})", body)
    if "::" in body:
        raise ValueError("a delay triple was left unconverted")
    divider = "." if rtl else "/"
    header = f'(DELAYFILE\n (SDFVERSION "3.0")\n (DESIGN "sequencer")\n (DIVIDER {divider})\n (TIMESCALE 1ns)\n '
    return header + body + "\n)\n"


def main():
    source, end, target = Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3])
    options = sys.argv[4:]
    rtl = "--rtl" in options
    if end not in ("early", "late"):
        sys.exit("icarus_sdf: the end is early or late")
    try:
        text = source.read_text()
        if "--fill" in options:
            text = fill(text, Path(options[options.index("--fill") + 1]).read_text())
        target.write_text(convert(text, end, rtl))
    except ValueError as error:
        sys.exit(f"icarus_sdf: {source}: {error}")


if __name__ == "__main__":
    main()
