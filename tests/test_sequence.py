import subprocess
import sys
from pathlib import Path

import pytest

from wakram import patterns, sequence, sequences
from wakram.post import BenchError

from test_post import VDD, Case, array_pairs, bits, held

REPO = Path(__file__).resolve().parents[1]


# RUN FOLDERS

def sequence_case(name, wrong_cycles=(), lost=None, bitline=(1.19, 1.18), readline=(1.2, 1.17)):
    """A run folder of the named sequence: every read right except wrong_cycles (bit 0 flipped),
    and precharge levels whose lowest bitline and read line fall at two different edges."""
    accesses, start, latch = sequences.load(name)
    end = patterns.sequence_end(start, accesses)
    if lost is not None:
        end = dict(end)
        end[lost] ^= 1
    pairs = array_pairs(start, end)
    pairs.update({f"xsa{i}": held(latch, latch) for i in range(patterns.SLICES)})
    expected = patterns.sequence_reads(start, accesses)
    reads = ["# cycle dout0 dout1 dout2 dout3"]
    for cycle in range(len(accesses)):
        word = expected.get(cycle, 0) ^ (1 if cycle in wrong_cycles else 0)
        reads.append(f"{cycle} " + " ".join(f"{VDD * b:.4f}" for b in bits(word)))
    precharge = ["# cycle bitline_low readline_low"]
    for n in range(1, len(accesses) + 1):
        precharge.append(f"{n} {bitline[n % 2]} {readline[n % 2]}")
    figures = {"vdd": VDD, "vdda": VDD, "cycles": len(accesses)}
    return Case(figures, pairs, {"reads.txt": "\n".join(reads) + "\n",
                                 "precharge.txt": "\n".join(precharge) + "\n"})


# SEQUENCES

def test_fixture_expected_reads_match_the_sequence():
    accesses, start, expected = sequences.fixture_sequence()
    assert patterns.sequence_reads(start, accesses) == expected


def test_read_after_read_reads_opposite_data():
    accesses, start, _ = sequences.load("read_after_read")
    reads = patterns.sequence_reads(start, accesses)
    assert reads[0] ^ reads[1] == 0b1111 and reads[2] == reads[0]


def test_write_after_write_turns_one_column_both_ways():
    accesses, start, _ = sequences.load("write_after_write")
    assert {select for _, _, _, select, _ in accesses} == {2}
    assert patterns.sequence_reads(start, accesses) == {3: 0b1001, 4: 0b0110}


def test_random_sequence_is_fixed_by_its_seed():
    assert patterns.random_sequence(16, 16) == patterns.random_sequence(16, 16)
    assert patterns.random_sequence(16, 16) != patterns.random_sequence(17, 16)


# FIGURES

@pytest.mark.parametrize("name", sequences.NAMES)
def test_clean_run(tmp_path, name):
    figures = sequence.measure(name, sequence_case(name).write(tmp_path))
    assert figures["wrong_reads"] == 0
    assert figures["reads"] == len(patterns.sequence_reads(*sequences.load(name)[1::-1]))
    assert figures["bitline_low_share"] == pytest.approx(1.18 / VDD)
    assert figures["readline_low_share"] == pytest.approx(1.17 / VDD)


def test_lowest_level_in_either_order(tmp_path):
    case = sequence_case("random16", bitline=(1.18, 1.19), readline=(1.17, 1.2))
    figures = sequence.measure("random16", case.write(tmp_path))
    assert figures["bitline_low_share"] == pytest.approx(1.18 / VDD)
    assert figures["readline_low_share"] == pytest.approx(1.17 / VDD)


def test_wrong_reads_are_counted(tmp_path):
    case = sequence_case("read_after_read", wrong_cycles=(0, 2))
    assert sequence.measure("read_after_read", case.write(tmp_path))["wrong_reads"] == 2


def test_write_cycles_are_not_read(tmp_path):
    case = sequence_case("write_after_write", wrong_cycles=(0, 1, 2))
    assert sequence.measure("write_after_write", case.write(tmp_path))["wrong_reads"] == 0


def test_lost_cell_voids_the_run(tmp_path):
    case = sequence_case("write_after_write", lost=(4, 10))
    with pytest.raises(BenchError, match="expected end data"):
        sequence.measure("write_after_write", case.write(tmp_path))


def test_missing_cycle_voids_the_run(tmp_path):
    folder = sequence_case("random16").write(tmp_path)
    lines = (folder / "reads.txt").read_text().splitlines()
    (folder / "reads.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(BenchError, match="cycles"):
        sequence.measure("random16", folder)


def test_missing_precharge_voids_the_run(tmp_path):
    folder = sequence_case("random16").write(tmp_path)
    (folder / "precharge.txt").unlink()
    with pytest.raises(BenchError, match="missing"):
        sequence.measure("random16", folder)


def test_garbled_level_voids_the_run(tmp_path):
    folder = sequence_case("read_after_read").write(tmp_path)
    text = (folder / "reads.txt").read_text().replace("1.2000", "nan", 1)
    (folder / "reads.txt").write_text(text)
    with pytest.raises(BenchError):
        sequence.measure("read_after_read", folder)


def test_mid_rail_output_voids_the_run(tmp_path):
    folder = sequence_case("read_after_read").write(tmp_path)
    lines = (folder / "reads.txt").read_text().splitlines()
    lines[1] = "0 0.6 0.6 0.6 0.6"
    (folder / "reads.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="neither 0 nor 1"):
        sequence.measure("read_after_read", folder)


def test_command_prints_figures_or_fails(tmp_path):
    folder = sequence_case("read_after_read").write(tmp_path / "good")
    good = subprocess.run([sys.executable, "-m", "wakram.sequence", "read_after_read", "--dir", str(folder)],
                          cwd=REPO, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=60)
    assert good.returncode == 0 and "wrong_reads = 0" in good.stdout
    (folder / "figures.txt").unlink()
    bad = subprocess.run([sys.executable, "-m", "wakram.sequence", "read_after_read", "--dir", str(folder)],
                         cwd=REPO, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=60)
    assert bad.returncode == 1 and "=" not in bad.stdout
