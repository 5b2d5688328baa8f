"""Access sequences of the macro benches, each with its start state and expected reads."""
import json
import pathlib

from wakram import patterns

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "fixtures" / "fs-timestep-stop.json"

NAMES = ("random16", "random40", "read_after_read", "write_after_write", "fs_stop", "full_array")


def fixture_sequence(path=FIXTURE):
    """The recorded sequence on which the whole macro's transient once stopped at fs."""
    case = json.loads(pathlib.Path(path).read_text())
    words = {}
    for key, word in case["start_words"]["words"].items():
        row, select = (int(field) for field in key.split())
        words[(row, select)] = word
    accesses = [(c["cycle"], c["write"], c["row"], c["select"], c["word"]) for c in case["cycles"]]
    expected = {r["cycle"]: r["word"] for r in case["expected_reads"]}
    return accesses, patterns.words_start(words), expected


def load(name):
    """(accesses, start cells, start bit of the sense amplifiers' output latches)."""
    if name == "random16":
        return patterns.random_sequence(16, 16), patterns.checkerboard_start(), 1
    if name == "random40":
        return patterns.random_sequence(40, 40), patterns.checkerboard_start(), 1
    if name == "read_after_read":
        return patterns.read_after_read(), patterns.read_after_read_start(), 1
    if name == "write_after_write":
        return patterns.write_after_write(), patterns.checkerboard_start(), 1
    if name == "full_array":
        return patterns.full_array_cycles(), patterns.checkerboard_start(), 1
    if name == "fs_stop":
        accesses, start, _ = fixture_sequence()
        return accesses, start, 1
    raise KeyError(f"no access sequence named {name!r}")
