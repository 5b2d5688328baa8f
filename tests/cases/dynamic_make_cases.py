# Generator of the dynamic_*.txt waveform cases in tests/cases (python3 tests/cases/dynamic_make_cases.py).
from pathlib import Path

HERE = Path(__file__).resolve().parent
VDD = 1.08
STEP = 10e-12
WRITTEN = ["time", "v(wl15)", "v(xcells.xr15c3.q)", "v(xcells.xr15c3.qb)", "v(blb3)",
           "v(xgen.ba)", "v(xgen.cg)", "v(wen)", "v(wsel3)", "v(pch)"]


def ramp(t, start, end, before, after):
    """before until start, after from end, a straight line between."""
    if t <= start:
        return before
    if t >= end:
        return after
    return before + (after - before) * (t - start) / (end - start)


def edge(t, middle, before, after, width=40e-12):
    return ramp(t, middle - width / 2, middle + width / 2, before, after)


def written_rows(flip=1.3e-9, close=3.0e-9, stop=4.0e-9, start_bit=0, ends_written=True, clamp_on=3.4e-9):
    rows = []
    for k in range(int(round(stop / STEP)) + 1):
        t = k * STEP
        wordline = edge(t, 1.0e-9, 0, VDD) if t < 2e-9 else edge(t, close, VDD, 0)
        if start_bit:
            q = VDD
        elif flip is None:
            q = 0.0
        elif ends_written:
            q = edge(t, flip, 0, VDD)
        else:
            q = edge(t, flip, 0, VDD) if t < flip + 0.2e-9 else edge(t, flip + 0.3e-9, VDD, 0)
        if t < 2.5e-9:
            bitline = 0.0
        elif t <= close:
            bitline = ramp(t, 2.5e-9, close, -0.136, -0.044)
        elif t < 3.85e-9:
            bitline = ramp(t, 3.05e-9, 3.1e-9, -0.044, -0.117)
        else:
            bitline = 0.0
        kick = edge(t, 2.5e-9, VDD, 0, 20e-12) if t < 3e-9 else edge(t, 3.5e-9, 0, VDD, 20e-12)
        clamp = edge(t, 2.4e-9, VDD, 0) if t < (2.4e-9 + clamp_on) / 2 else edge(t, clamp_on, 0, VDD)
        driver = edge(t, 0.3e-9, 0, VDD) if t < 2e-9 else edge(t, 3.3e-9, VDD, 0)
        mux = edge(t, 0.3e-9, 0, VDD) if t < 2e-9 else edge(t, 3.6e-9, VDD, 0)
        precharge = edge(t, 0.2e-9, 0, VDD) if t < 2e-9 else edge(t, 3.8e-9, VDD, 0)
        rows.append([t, wordline, q, VDD - q, bitline, kick, clamp, driver, mux, precharge])
    return rows


def column_rows(dips, ends=None, stop=4.0e-9):
    """dips maps a cell index to its least qb - q, reached at 3.4 ns; ends to its last level."""
    ends = ends or {}
    rows = []
    for k in range(int(round(stop / STEP)) + 1):
        t = k * STEP
        row = [t]
        for cell in range(15):
            level = ramp(t, 2.5e-9, 3.4e-9, VDD, dips.get(cell, VDD)) if t <= 3.4e-9 else \
                ramp(t, 3.4e-9, 3.6e-9, dips.get(cell, VDD), ends.get(cell, VDD))
            row.append(level)
        rows.append(row)
    return rows


def write(name, names, rows):
    lines = [" ".join(f"{n:<16}" for n in names)]
    lines += [" ".join(f"{v: .8e}" for v in row) for row in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")


COLUMN = ["time"] + [f"v(xcells.xr{r}c3.qb)-v(xcells.xr{r}c3.q)" for r in range(15)]

# WRITTEN CELL
write("dynamic_flip_1p30.txt", WRITTEN, written_rows())
write("dynamic_flip_late.txt", WRITTEN, written_rows(flip=3.2e-9))
write("dynamic_never_flips.txt", WRITTEN, written_rows(flip=None))
write("dynamic_flips_back.txt", WRITTEN, written_rows(flip=1.3e-9, ends_written=False))
write("dynamic_starts_at_1.txt", WRITTEN, written_rows(start_bit=1))
write("dynamic_never_closes.txt", WRITTEN, written_rows(stop=2.8e-9))
write("dynamic_clamp_first.txt", WRITTEN, written_rows(clamp_on=2.46e-9))

# BOOSTED COLUMN
write("dynamic_column_412_first.txt", COLUMN, column_rows({2: 0.412, 9: 0.600}))
write("dynamic_column_412_last.txt", COLUMN, column_rows({2: 0.600, 9: 0.412}))
write("dynamic_column_lost.txt", COLUMN, column_rows({5: -VDD}, {5: -VDD}))
