"""The macro's write edges after the wordline rise at the farthest cell, by corner.

The dynamic and retention rows carry them. scripts/edges.py writes those rows from
whole-macro runs on the extracted core into one file, which signoff/wakram.toml includes
and the model and the plots read.
"""
import pathlib
import tomllib

ROWS = pathlib.Path(__file__).resolve().parent.parent / "signoff" / "generated" / "dynamic_rows.toml"
EDGES = ("kick_ns", "close_ns", "driver_off_ns", "mux_off_ns", "clamp_on_ns", "precharge_ns")

# Wordline pulse at tt, which no dynamic row runs: `signoff sim signoff/wakram.toml flip
# --corner tt` on the second sequencer (design notes, second sequencer timing).
PULSE_TT_NS = 0.747


class TimingError(ValueError):
    pass


def dynamic_edges(corner, config=ROWS):
    """{edge: ns} of the dynamic bench's rows at one corner; all of them must agree."""
    try:
        specs = tomllib.loads(pathlib.Path(config).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TimingError(f"timing: {config}: {error}") from error
    found = {}
    for spec in specs:
        if not str(spec.get("figure", "")).startswith("dynamic.") or corner not in spec.get("corners", []):
            continue
        at = spec.get("at", {})
        edges = {name: at.get(name) for name in EDGES}
        if None in edges.values():
            raise TimingError(f"timing: row {spec.get('name')} lacks an edge of {', '.join(EDGES)}")
        found[spec.get("name")] = edges
    if not found:
        raise TimingError(f"timing: no dynamic row at {corner} in {config}")
    first = next(iter(found.values()))
    differ = [name for name, edges in found.items() if edges != first]
    if differ:
        raise TimingError(f"timing: rows at {corner} disagree: {', '.join(sorted(differ))}")
    return first


def pulse_ns(corner, config=ROWS):
    """Wordline pulse width at one corner in ns."""
    if corner == "tt":
        return PULSE_TT_NS
    return dynamic_edges(corner, config)["close_ns"]
