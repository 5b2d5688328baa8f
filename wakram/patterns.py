"""Array organisation, storage start patterns and the access sequences of the benches."""
import random

ROWS = 16
COLUMNS = 16
SLICES = 4
SELECTS = 4
WORDS_READ = 32

START_WORDS = [0b0101, 0b1010, 0b0011, 0b1100, 0b0110, 0b1001]


def column(bit, select):
    """Bit i of a word at select s sits in column 4i+s."""
    return SELECTS * bit + select


def start_word(row, select):
    """Start data of a word, never 0000 or 1111, so a write that lands elsewhere shows."""
    return START_WORDS[(SELECTS * row + select) % len(START_WORDS)]


def word_cells(row, select, word):
    return {(row, column(i, select)): (word >> i) & 1 for i in range(SLICES)}


def checkerboard_start():
    data = {}
    for row in range(ROWS):
        for select in range(SELECTS):
            data.update(word_cells(row, select, start_word(row, select)))
    return data


def checkerboard_word(row, select, inverse):
    """Checkerboard value of each bit: the parity of row plus column."""
    word = 0
    for i in range(SLICES):
        bit = (row + column(i, select)) % 2
        word |= (bit ^ int(inverse)) << i
    return word


def checkerboard_cycles():
    """(cycle, write, row, select, word): 16 writes, 16 reads, then the same inverted.

    Word k sits at row k and select k mod 4, so every select is used in turn.
    """
    cycles = []
    for inverse in (False, True):
        for write in (True, False):
            for k in range(ROWS):
                row, select = k, k % SELECTS
                cycles.append((len(cycles), write, row, select,
                               checkerboard_word(row, select, inverse)))
    return cycles


def full_array_cycles():
    """(cycle, write, row, select, word): the checkerboard and its inverse on all 64 words,
    64 writes then 64 reads each time.

    In the k-th access of a pass, the word sits at row k mod 16 and select (k + k div 16)
    mod 4, so the select changes at every access and every word is reached once.
    """
    cycles = []
    for inverse in (False, True):
        for write in (True, False):
            for k in range(ROWS * SELECTS):
                row, select = k % ROWS, (k + k // ROWS) % SELECTS
                word = checkerboard_word(row, select, inverse) if write else None
                cycles.append((len(cycles), write, row, select, word))
    return cycles


def checkerboard_end():
    """Cell contents once the sequence has run: the last data written, else the start data."""
    data = checkerboard_start()
    for _, write, row, select, word in checkerboard_cycles():
        if write:
            data.update(word_cells(row, select, word))
    return data


def nbl_start():
    """Slice cells of the nbl bench: the written cell (row 15, select 3) and the rest of
    its column hold 0, so every high node faces the boosted bitline; the others alternate."""
    return {(row, select): 0 if select == 3 else (row + select) % 2
            for row in range(ROWS) for select in range(SELECTS)}


def disturb_start():
    """Every cell on the boosted columns (4i+3) holds 1, facing the negative bl; the rest
    alternate, with a shift per slice so that half of the written row's half-selected
    cells hold each value."""
    return {(row, col): 1 if col % SELECTS == 3 else (row + col + col // SELECTS) % 2
            for row in range(ROWS) for col in range(COLUMNS)}


def disturb_groups():
    """Cells of the written row (15) off the written select, and the other cells of the
    boosted columns, with the data that each must keep; and the written cells' new data."""
    start = disturb_start()
    half = {(15, c): start[(15, c)] for c in range(COLUMNS) if c % SELECTS != 3}
    boosted = {(r, c): start[(r, c)] for r in range(ROWS - 1)
               for c in range(COLUMNS) if c % SELECTS == 3}
    written = {(15, c): 0 for c in range(COLUMNS) if c % SELECTS == 3}
    return half, boosted, written


def read_start():
    """Slice cells of the read benches as (row, select): the read cell (row 15, select 3)
    holds the deck's data bit, marked None, and the rest of its column the inverse, so
    that their leakage pulls down the bitline that must stay high; the others alternate."""
    data = {(row, select): (row + select) % 2 for row in range(ROWS) for select in range(SELECTS)}
    for row in range(ROWS):
        data[(row, 3)] = "inverse"
    data[(15, 3)] = None
    return data


# ACCESS SEQUENCES
# An access is (cycle, write, row, select, word); a read carries word None.

def random_sequence(seed, count):
    """Seeded writes and reads. Reads favour words written earlier in the run, and a
    quarter of the accesses repeat the last address, so same-column turnarounds occur."""
    draw = random.Random(seed)
    accesses = []
    written = []
    row, select = draw.randrange(ROWS), draw.randrange(SELECTS)
    for cycle in range(count):
        if cycle and draw.random() < 0.25:
            pass
        elif written and draw.random() < 0.5:
            row, select = draw.choice(written)
        else:
            row, select = draw.randrange(ROWS), draw.randrange(SELECTS)
        write = draw.random() < 0.5
        word = draw.randrange(1 << SLICES) if write else None
        if write:
            written.append((row, select))
        accesses.append((cycle, write, row, select, word))
    return accesses


def sequence_reads(start, accesses):
    """{cycle: word} that each read must return, given {(row, column): bit} at the start."""
    data = dict(start)
    reads = {}
    for cycle, write, row, select, word in accesses:
        if write:
            data.update(word_cells(row, select, word))
        else:
            reads[cycle] = sum(data[(row, column(i, select))] << i for i in range(SLICES))
    return reads


def sequence_end(start, accesses):
    data = dict(start)
    for _, write, row, select, word in accesses:
        if write:
            data.update(word_cells(row, select, word))
    return data


def words_start(words):
    """Cells from {(row, select): word}."""
    data = {}
    for (row, select), word in words.items():
        data.update(word_cells(row, select, word))
    return data


def read_after_read():
    """Two reads of opposite data on slice 0's column 1, then the first word again."""
    return [(0, False, 2, 1, None), (1, False, 7, 1, None), (2, False, 2, 1, None)]


def read_after_read_start():
    words = {(r, s): start_word(r, s) for r in range(ROWS) for s in range(SELECTS)}
    words[(2, 1)] = 0b0101
    words[(7, 1)] = 0b1010
    return words_start(words)


def write_after_write():
    """Writes to one column select: same data twice, then opposite data, then reads."""
    return [(0, True, 4, 2, 0b0110), (1, True, 9, 2, 0b0110), (2, True, 4, 2, 0b1001),
            (3, False, 4, 2, None), (4, False, 9, 2, None)]
