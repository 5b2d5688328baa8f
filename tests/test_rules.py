import pytest

import klayout.db as db

from layout import rules


def write_case(folder, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for number, (x1, y1, x2, y2) in shapes:
        top.shapes(layout.layer(*number)).insert(db.DBox(x1, y1, x2, y2))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def tie(x, y):
    return [(rules.ACTIV, (x, y, x + 0.78, y + 0.78)), (rules.PSD, (x - 0.03, y - 0.03, x + 0.81, y + 0.81)),
            (rules.CONT, (x + 0.14, y + 0.14, x + 0.3, y + 0.3))]


def nplus(x1, x2):
    return [(rules.ACTIV, (x1, 0.0, x2, 1.0))]


METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


def names(violations):
    return sorted(rule for rule, _ in violations)


# LU.B

def test_nplus_near_tie_is_clean(tmp_path):
    path = write_case(tmp_path, "near", tie(0, 0) + nplus(5, 19))
    assert rules.check(path) == []


def test_nplus_beyond_tie_distance(tmp_path):
    path = write_case(tmp_path, "far", tie(0, 0) + nplus(25, 26))
    assert names(rules.check(path)) == ["LU.b"]


def test_nplus_partly_beyond_tie_distance(tmp_path):
    # starts 10 um from the tie and runs to 30 um: its far end breaks the rule
    path = write_case(tmp_path, "partly", tie(0, 0) + nplus(10.78, 30.78))
    (violation,) = rules.check(path)
    assert violation[0] == "LU.b"
    assert violation[1].left > 20.0 and violation[1].right == pytest.approx(30.78)


def test_nplus_diagonal_distance(tmp_path):
    # 15 um along each axis is 21 um away, beyond the rule, though each axis alone is not
    path = write_case(tmp_path, "diagonal", tie(0, 0) + [(rules.ACTIV, (15.78, 15.78, 16.0, 16.0))])
    assert names(rules.check(path)) == ["LU.b"]


def test_nplus_in_nwell_needs_no_tie(tmp_path):
    path = write_case(tmp_path, "well", tie(0, 0) + nplus(40, 41) + [(rules.NWELL, (39, -1, 42, 2))])
    assert rules.check(path) == []


def test_tie_inside_nwell_does_not_count(tmp_path):
    path = write_case(tmp_path, "welltie", tie(0, 0) + [(rules.NWELL, (-1, -1, 2, 2))] + nplus(5, 6))
    assert names(rules.check(path)) == ["LU.b"]


# WIDE-LINE SPACING

def test_wide_metal2_clean_at_rule(tmp_path):
    path = write_case(tmp_path, "m2clean", [(METAL2, (0, 0, 1.0, 5.0)), (METAL2, (1.24, 0, 1.44, 5.0))])
    assert rules.check(path) == []


def test_wide_metal2_too_close(tmp_path):
    path = write_case(tmp_path, "m2close", [(METAL2, (0, 0, 1.0, 5.0)), (METAL2, (1.22, 0, 1.42, 5.0))])
    assert names(rules.check(path)) == ["Metal2 wider than 0.39 um: 0.24 um"]


def test_wide_metal2_short_run_is_allowed(tmp_path):
    path = write_case(tmp_path, "m2short", [(METAL2, (0, 0, 1.0, 5.0)), (METAL2, (1.22, 0, 1.42, 0.8))])
    assert rules.check(path) == []


def test_narrow_metal2_pair_is_not_judged(tmp_path):
    path = write_case(tmp_path, "m2narrow", [(METAL2, (0, 0, 0.39, 5.0)), (METAL2, (0.61, 0, 0.81, 5.0))])
    assert rules.check(path) == []


def test_wide_metal1_too_close(tmp_path):
    path = write_case(tmp_path, "m1close", [(METAL1, (0, 0, 0.4, 3.0)), (METAL1, (0.6, 0, 0.76, 3.0))])
    assert names(rules.check(path)) == ["Metal1 wider than 0.3 um: 0.22 um"]


def test_very_wide_metal2_needs_0p6(tmp_path):
    # 0.5 um clears the 0.24 um rule but not the 0.6 um one for lines and runs past 10 um
    path = write_case(tmp_path, "m2wide", [(METAL2, (0, 0, 10.5, 12.0)), (METAL2, (11.0, 0, 11.2, 12.0))])
    assert names(rules.check(path)) == ["Metal2 wider than 10 um: 0.6 um"]


def test_topmetal2_wide_long_run(tmp_path):
    shapes = [(TOPMETAL2, (0, 0, 6.0, 60.0)), (TOPMETAL2, (10.0, 0, 12.0, 60.0))]
    assert names(rules.check(write_case(tmp_path, "tm2close", shapes))) == ["TopMetal2 wider than 5 um: 5 um"]
    shapes = [(TOPMETAL2, (0, 0, 6.0, 60.0)), (TOPMETAL2, (11.0, 0, 13.0, 60.0))]
    assert rules.check(write_case(tmp_path, "tm2clean", shapes)) == []


# INPUTS

def test_missing_gds_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        rules.check(tmp_path / "absent.gds")
    assert rules.main([str(tmp_path / "absent.gds")]) == 1


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file at all")
    with pytest.raises(ValueError):
        rules.check(path)
    assert rules.main([str(path)]) == 1


def test_violation_sets_exit_status(tmp_path):
    path = write_case(tmp_path, "far", tie(0, 0) + nplus(25, 26))
    assert rules.main([str(path)]) == 1
    assert rules.main([str(write_case(tmp_path, "near", tie(0, 0) + nplus(5, 6)))]) == 0
