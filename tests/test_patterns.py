import re
from pathlib import Path

import pytest

from wakram import patterns

REPO = Path(__file__).resolve().parents[1]
CYCLES = patterns.checkerboard_cycles()
WRITES = [cycle for cycle in CYCLES if cycle[1]]
READS = [cycle for cycle in CYCLES if not cycle[1]]


# ORGANISATION

def test_every_column_holds_one_bit_of_one_select():
    columns = [patterns.column(bit, select)
               for bit in range(patterns.SLICES) for select in range(patterns.SELECTS)]
    assert sorted(columns) == list(range(patterns.COLUMNS))
    assert [patterns.column(bit, 3) for bit in range(patterns.SLICES)] == [3, 7, 11, 15]


def test_word_cells_place_bit_i_in_column_4i_plus_select():
    assert patterns.word_cells(6, 2, 0b1001) == {(6, 2): 1, (6, 6): 0, (6, 10): 0, (6, 14): 1}


# START DATA

@pytest.mark.parametrize("row", range(patterns.ROWS))
def test_start_words_are_never_solid(row):
    for select in range(patterns.SELECTS):
        assert patterns.start_word(row, select) not in (0b0000, 0b1111)


def test_checkerboard_start_stores_the_start_words():
    start = patterns.checkerboard_start()
    assert len(start) == patterns.ROWS * patterns.COLUMNS
    for row in range(patterns.ROWS):
        for select in range(patterns.SELECTS):
            cells = patterns.word_cells(row, select, patterns.start_word(row, select))
            assert {cell: start[cell] for cell in cells} == cells


# CHECKERBOARD SEQUENCE

def test_sequence_has_32_writes_and_32_reads():
    assert len(WRITES) == 32
    assert len(READS) == 32
    assert [cycle[0] for cycle in CYCLES] == list(range(64))


def test_sequence_writes_16_then_reads_16_twice():
    blocks = [[write for _, write, *_ in CYCLES[16 * block:16 * block + 16]] for block in range(4)]
    assert blocks == [[True] * 16, [False] * 16, [True] * 16, [False] * 16]


@pytest.mark.parametrize("block", range(4))
def test_word_k_of_each_block_sits_at_row_k_select_k_mod_4(block):
    for k, (_, _, row, select, _) in enumerate(CYCLES[16 * block:16 * block + 16]):
        assert (row, select) == (k, k % patterns.SELECTS)


def test_words_follow_the_checkerboard_and_its_inverse():
    for cycle, write, row, select, word in CYCLES:
        inverse = cycle >= 32
        for i in range(patterns.SLICES):
            expected = (row + patterns.column(i, select) + int(inverse)) % 2
            assert (word >> i) & 1 == expected


def test_each_read_expects_the_word_written_to_its_address():
    written = {}
    for cycle, write, row, select, word in CYCLES:
        if write:
            written[(row, select)] = word
        else:
            assert word == written[(row, select)]


def test_checkerboard_end_holds_the_last_written_words_and_the_start_data_elsewhere():
    end = patterns.checkerboard_end()
    start = patterns.checkerboard_start()
    last = {}
    for _, _, row, select, word in WRITES:
        last.update(patterns.word_cells(row, select, word))
    assert set(end) == set(start)
    for cell, bit in end.items():
        assert bit == last.get(cell, start[cell])
    assert sum(end[cell] != start[cell] for cell in end) > 0


# STIMULUS OF THE CHECKERBOARD DECK
# The sequencer takes the row from addr[5:2] and the select from addr[1:0].

PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(.+?)\s*$", re.IGNORECASE | re.MULTILINE)
PULSE = re.compile(r"^(v\w+)\s+(\w+)\s+0\s+pulse\(([^)]*)\)", re.IGNORECASE | re.MULTILINE)
SCALED = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(meg|[fpnumkg])(?!\w)", re.IGNORECASE)
SCALE = {"f": "e-15", "p": "e-12", "n": "e-9", "u": "e-6", "m": "e-3", "k": "e3", "meg": "e6",
         "g": "e9"}


def value(expression, names):
    python = SCALED.sub(lambda match: match[1] + SCALE[match[2].lower()], expression.strip("{}"))
    return eval(python, {"__builtins__": {}}, names)


def pulse_sources(tck_ns):
    deck = (REPO / "benches" / "checkerboard.sp").read_text()
    names = {"vdd": 1.0, "tck_ns": tck_ns, "max": max, "min": min}
    for name, expression in PARAM.findall(deck):
        names[name] = value(expression, names)
    return {node: [value(field, names) for field in fields.split()]
            for _, node, fields in PULSE.findall(deck)}, names["tck"], names["tr"]


def pulse_level(source, time):
    low, high, delay, rise, fall, width, period = source
    if time < delay:
        return low
    phase = (time - delay) % period
    if phase < rise or rise + width <= phase < rise + width + fall:
        raise AssertionError(f"an edge at the clock edge {time:g}")
    return high if phase < rise + width else low


@pytest.mark.parametrize("tck_ns", [10.0, 6.667])
def test_checkerboard_deck_drives_the_sequence(tck_ns):
    sources, tck, tr = pulse_sources(tck_ns)
    for cycle, write, row, select, word in CYCLES:
        edge = (cycle + 0.5) * tck
        assert pulse_level(sources["clk_s"], edge + 2 * tr) == 1.0
        address = sum(int(pulse_level(sources[f"a{b}_s"], edge)) << b for b in range(6))
        assert (address >> 2, address & 0b11) == (row, select)
        assert pulse_level(sources["we_s"], edge) == float(write)
        if write:
            data = int(pulse_level(sources["din_s"], edge))
            assert word == (0b1111 if data else 0b0000)


# SLICE AND DISTURB DATA

def test_nbl_start_holds_0_on_the_written_select():
    start = patterns.nbl_start()
    assert len(start) == patterns.ROWS * patterns.SELECTS
    assert {start[(row, 3)] for row in range(patterns.ROWS)} == {0}


def test_disturb_groups_match_word_63():
    half, boosted, written = patterns.disturb_groups()
    start = patterns.disturb_start()
    assert written == patterns.word_cells(15, 3, 0b0000)
    assert len(half) == 12 and len(boosted) == 60
    assert set(half).isdisjoint(boosted) and set(written).isdisjoint({**half, **boosted})
    assert {start[cell] for cell in boosted} == {1}
    assert all(bit == start[cell] for cell, bit in {**half, **boosted}.items())


def test_half_selected_cells_hold_each_value_in_half():
    half, _, _ = patterns.disturb_groups()
    assert sorted(half.values()) == [0] * 6 + [1] * 6


def test_full_array_writes_and_reads_every_word_in_each_pass():
    cycles = patterns.full_array_cycles()
    assert len(cycles) == 256
    for start in range(0, 256, 64):
        block = cycles[start:start + 64]
        assert len({(row, select) for _, _, row, select, _ in block}) == 64
        assert len({write for _, write, *_ in block}) == 1
    assert [write for _, write, *_ in cycles[::64]] == [True, False, True, False]


def test_full_array_changes_select_at_every_access():
    selects = [select for _, _, _, select, _ in patterns.full_array_cycles()]
    assert all(a != b for a, b in zip(selects, selects[1:]))


def test_full_array_reads_expect_the_checkerboard_then_its_inverse():
    cycles = patterns.full_array_cycles()
    reads = patterns.sequence_reads(patterns.checkerboard_start(), cycles)
    for cycle, _, row, select, _ in cycles[64:128]:
        assert reads[cycle] == patterns.checkerboard_word(row, select, False)
    for cycle, _, row, select, _ in cycles[192:]:
        assert reads[cycle] == patterns.checkerboard_word(row, select, True)
    assert reads[64] != reads[192]
