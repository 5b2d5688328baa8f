"""The macro's write edges after the wordline rise at the farthest cell, by corner.

The dynamic and retention rows of signoff/wakram.toml carry them, taken from whole-macro
runs on the extracted core; the model and the plots read them from there, so that a new
timing is typed once per row and nowhere else.
"""
import pathlib
import tomllib

CONFIG = pathlib.Path(__file__).resolve().parent.parent / "signoff" / "wakram.toml"
EDGES = ("kick_ns", "close_ns", "driver_off_ns", "mux_off_ns", "clamp_on_ns", "precharge_ns")

# Wordline pulse at tt, which no dynamic row runs: `signoff sim signoff/wakram.toml flip
# --corner tt` (design notes, error model).
PULSE_TT_NS = 1.446


class TimingError(ValueError):
    pass


def dynamic_edges(corner, config=CONFIG):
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


def pulse_ns(corner, config=CONFIG):
    """Wordline pulse width at one corner in ns."""
    if corner == "tt":
        return PULSE_TT_NS
    return dynamic_edges(corner, config)["close_ns"]
