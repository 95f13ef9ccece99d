from pathlib import Path

import pytest

from test_model import bench_model

CASE = Path(__file__).resolve().parent / "cases" / "model_table.txt"


def entries(text):
    return bench_model.table_entries(text, "case")


def edited(old, new, text=None):
    text = CASE.read_text() if text is None else text
    assert old in text
    return text.replace(old, new)


def change(built, committed):
    return bench_model.table_change(entries(built), entries(committed))


def test_entries_of_the_case():
    found = entries(CASE.read_text())
    assert len(found) == 16
    assert found[0] == ("corner tt", [])
    assert ("mirror", [1.0]) in found
    assert ("core 2.000000e-05", [4e8, 0.5]) in found


def test_same_table_is_no_change_whatever_the_comments():
    text = CASE.read_text()
    assert change("# recorded at tt\n" + text, text) == (0.0, None)


def test_top_code_at_three_quarters():
    # 16.25 uA recorded, 12.25 uA built: 4 uA of 16.25 uA
    built = edited("dac 63 1.625000e-05", "dac 63 1.225000e-05")
    committed = CASE.read_text()
    assert change(built, committed) == (pytest.approx(4 / 16.25, rel=1e-9), "dac 63")
    assert change(committed, built) == (pytest.approx(4 / 16.25, rel=1e-9), "dac 63")


def test_second_value_of_a_line_is_compared():
    # the duty column's full scale is 0.5
    built = edited("2.000000e+08 0.49000", "2.000000e+08 0.48000")
    assert change(built, CASE.read_text()) == (pytest.approx(0.01 / 0.5, rel=1e-9), "core 1.000000e-05")


def test_frequency_is_taken_against_the_highest_frequency():
    built = edited("2.000000e+08 0.49000", "2.020000e+08 0.49000")
    assert change(built, CASE.read_text()) == (pytest.approx(0.02 / 4.0, rel=1e-9), "core 1.000000e-05")


def test_term_near_zero_is_taken_against_the_largest_term_of_its_kind():
    # the largest temperature term is core_temp at 2e-4 per degree
    built = edited("term dac_temp 0.000000e+00", "term dac_temp 1.000000e-06")
    assert change(built, CASE.read_text()) == (pytest.approx(1e-6 / 2e-4, rel=1e-9), "term dac_temp")
    built = edited("term dac_temp 0.000000e+00", "term dac_temp 1.000000e-04")
    assert change(built, CASE.read_text()) == (pytest.approx(0.5, rel=1e-9), "term dac_temp")


def test_largest_change_is_picked_in_either_order():
    text = CASE.read_text()
    early_large = edited("term core_temp 2.000000e-04", "term core_temp 2.200000e-04",
                         edited("dac 31 8.250000e-06", "dac 31 5.775000e-06"))
    late_large = edited("term core_temp 2.000000e-04", "term core_temp 1.400000e-04",
                        edited("dac 31 8.250000e-06", "dac 31 7.425000e-06"))
    assert change(early_large, text) == (pytest.approx(2.475 / 16.25, rel=1e-9), "dac 31")
    assert change(late_large, text) == (pytest.approx(0.3, rel=1e-9), "term core_temp")


def test_other_grid_names_the_first_difference():
    with pytest.raises(ValueError, match="vtoi 1.5"):
        change(edited("vtoi 1.6", "vtoi 1.5"), CASE.read_text())
    with pytest.raises(ValueError, match="corner ss_hot"):
        change(CASE.read_text(), edited("corner tt", "corner ss_hot"))


@pytest.mark.parametrize("side", ["built", "committed"])
def test_missing_line_fails(side):
    short = edited("dac 33 8.750000e-06\n", "")
    tables = (short, CASE.read_text()) if side == "built" else (CASE.read_text(), short)
    with pytest.raises(ValueError, match="dac 33"):
        change(*tables)


def test_extra_line_at_the_end_fails():
    longer = CASE.read_text() + "term core_extra 1.0\n"
    with pytest.raises(ValueError, match="core_extra"):
        change(CASE.read_text(), longer)


@pytest.mark.parametrize("line", ["dac 31 8.25e-06x", "dac 31", "dac 31 8.25e-06 1", "core 1e-05 2e+08",
                                  "dac 31 nan", "bias 31 8.25e-06", "corner"])
def test_garbled_line_fails(line):
    with pytest.raises(ValueError, match="line 10"):
        entries(edited("dac 31 8.250000e-06", line))


def test_table_without_data_fails():
    with pytest.raises(ValueError, match="no data lines"):
        entries("# header only\n\n")


def test_files_compare(tmp_path):
    built = tmp_path / "ringclock_table.txt"
    built.write_text(edited("dac 63 1.625000e-05", "dac 63 1.225000e-05"))
    assert bench_model.committed_change(built, CASE) == (pytest.approx(4 / 16.25, rel=1e-9), "dac 63")


def test_missing_committed_table_fails(tmp_path):
    built = tmp_path / "ringclock_table.txt"
    built.write_text(CASE.read_text())
    with pytest.raises(ValueError, match="no committed table"):
        bench_model.committed_change(built, tmp_path / "absent.txt")
