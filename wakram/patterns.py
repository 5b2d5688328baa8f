"""Array organisation, storage start patterns and the checkerboard access sequence."""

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
