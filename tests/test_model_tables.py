from pathlib import Path

import pytest

from ringclock import model_table

CASE = Path(__file__).resolve().parent / "cases" / "model_table.txt"


def entries(text):
    return model_table.entries(text, "case")


def edited(old, new, text=None):
    text = CASE.read_text() if text is None else text
    assert old in text
    return text.replace(old, new)


def change(built, committed):
    return model_table.change(entries(built), entries(committed))


def test_entries_of_the_case():
    found = entries(CASE.read_text())
    assert len(found) == 25
    assert found[0] == ("corner tt", [])
    assert ("mirror", [1.0]) in found
    assert ("temp 125", []) in found
    assert ("temp 27 core 2.000000e-05", [4e8, 0.5]) in found
    assert ("temp 125 core 2.000000e-05", [3.6e8, 0.505]) in found
    assert model_table.temperatures(found) == ["27", "125"]


def test_same_table_is_no_change_whatever_the_comments():
    text = CASE.read_text()
    assert change("# recorded at tt\n" + text, text) == (0.0, None)


def test_top_code_at_three_quarters():
    # 16.25 uA recorded, 12.25 uA built: 4 uA of 16.25 uA
    built = edited("dac 63 1.625000e-05", "dac 63 1.225000e-05")
    committed = CASE.read_text()
    assert change(built, committed) == (pytest.approx(4 / 16.25, rel=1e-9), "temp 27 dac 63")
    assert change(committed, built) == (pytest.approx(4 / 16.25, rel=1e-9), "temp 27 dac 63")


def test_change_in_another_set_names_its_temperature():
    built = edited("dac 63 1.620000e-05", "dac 63 1.220000e-05")
    assert change(built, CASE.read_text()) == (pytest.approx(4 / 16.25, rel=1e-9), "temp 125 dac 63")


def test_second_value_of_a_line_is_compared():
    # the duty column's full scale is 0.505, from the set at 125 C
    built = edited("2.000000e+08 0.49000", "2.000000e+08 0.48000")
    assert change(built, CASE.read_text()) == (pytest.approx(0.01 / 0.505, rel=1e-9), "temp 27 core 1.000000e-05")


def test_frequency_is_taken_against_the_highest_frequency_of_every_set():
    built = edited("1.800000e+08 0.49500", "1.820000e+08 0.49500")
    assert change(built, CASE.read_text()) == (pytest.approx(0.02 / 4.0, rel=1e-9), "temp 125 core 1.000000e-05")


def test_term_near_zero_is_taken_against_the_largest_term_of_its_kind():
    # the largest vdd33 term is the V-to-I's at 2e-2 a volt
    built = edited("term dac_vdd33 0.000000e+00", "term dac_vdd33 1.000000e-04")
    assert change(built, CASE.read_text()) == (pytest.approx(1e-4 / 2e-2, rel=1e-9), "term dac_vdd33")
    built = edited("term dac_vdd33 0.000000e+00", "term dac_vdd33 1.000000e-02")
    assert change(built, CASE.read_text()) == (pytest.approx(0.5, rel=1e-9), "term dac_vdd33")


def test_largest_change_is_picked_in_either_order():
    text = CASE.read_text()
    early_large = edited("term core_vdd33 1.000000e-02", "term core_vdd33 1.100000e-02",
                         edited("dac 31 8.250000e-06", "dac 31 5.775000e-06"))
    late_large = edited("term core_vdd33 1.000000e-02", "term core_vdd33 1.600000e-02",
                        edited("dac 31 8.250000e-06", "dac 31 7.425000e-06"))
    assert change(early_large, text) == (pytest.approx(2.475 / 16.25, rel=1e-9), "temp 27 dac 31")
    assert change(late_large, text) == (pytest.approx(0.3, rel=1e-9), "term core_vdd33")


def test_other_grid_names_the_first_difference():
    with pytest.raises(ValueError, match="vtoi 1.5"):
        change(edited("vtoi 1.6 1.000000e-05", "vtoi 1.5 1.000000e-05"), CASE.read_text())
    with pytest.raises(ValueError, match="corner ss_hot"):
        change(CASE.read_text(), edited("corner tt", "corner ss_hot"))
    with pytest.raises(ValueError, match="temp 100"):
        change(edited("temp 125", "temp 100"), CASE.read_text())


@pytest.mark.parametrize("side", ["built", "committed"])
def test_missing_line_fails(side):
    short = edited("dac 33 8.750000e-06\n", "")
    tables = (short, CASE.read_text()) if side == "built" else (CASE.read_text(), short)
    with pytest.raises(ValueError, match="dac 33"):
        change(*tables)


def test_extra_line_at_the_end_fails():
    longer = CASE.read_text() + "dac 62 1.6e-05\n"
    with pytest.raises(ValueError, match="dac 62"):
        change(CASE.read_text(), longer)


@pytest.mark.parametrize("line", ["dac 31 8.25e-06x", "dac 31", "dac 31 8.25e-06 1", "core 1e-05 2e+08",
                                  "dac 31 nan", "bias 31 8.25e-06", "corner", "temp", "temp hot"])
def test_garbled_line_fails(line):
    with pytest.raises(ValueError, match="line 14"):
        entries(edited("dac 31 8.250000e-06", line))


def test_block_row_before_a_temp_line_fails():
    with pytest.raises(ValueError, match="line 8: block row before the first temp line"):
        entries(edited("term vtoi_vdd33 2.000000e-02", "dac 5 1.0e-06"))


def test_table_without_data_fails():
    with pytest.raises(ValueError, match="no data lines"):
        entries("# header only\n\n")


def test_files_compare(tmp_path):
    built = tmp_path / "ringclock_table.txt"
    built.write_text(edited("dac 63 1.625000e-05", "dac 63 1.225000e-05"))
    assert model_table.committed_change(built, CASE) == (pytest.approx(4 / 16.25, rel=1e-9), "temp 27 dac 63")


def own_set(text):
    """The named lines and the set at 27 C alone, as the model bench writes them."""
    return text.split("temp 125")[0]


def other_sets(text):
    """The corner line and the set at 125 C alone, as the temperature bench writes them."""
    return "# sets\ncorner tt\ntemp 125" + text.split("temp 125")[1]


def test_own_set_is_compared_with_the_same_set(tmp_path):
    built = tmp_path / "ringclock_table.txt"
    built.write_text(own_set(CASE.read_text()))
    assert model_table.committed_change(built, CASE) == (0.0, None)
    built.write_text(own_set(edited("dac 63 1.625000e-05", "dac 63 1.225000e-05")))
    assert model_table.committed_change(built, CASE) == (pytest.approx(4 / 16.25, rel=1e-9), "temp 27 dac 63")


def test_other_sets_are_compared_without_the_named_lines(tmp_path):
    built = tmp_path / "temperature_sets.txt"
    built.write_text(other_sets(CASE.read_text()))
    assert model_table.committed_change(built, CASE, named=False) == (0.0, None)
    built.write_text(other_sets(edited("dac 63 1.620000e-05", "dac 63 1.220000e-05")))
    # the full scale is taken over the sets compared, here 16.2 uA at 125 C
    assert model_table.committed_change(built, CASE, named=False) == (
        pytest.approx(4 / 16.2, rel=1e-9), "temp 125 dac 63")


def test_set_missing_from_the_committed_table_fails(tmp_path):
    committed = tmp_path / "committed.txt"
    committed.write_text(own_set(CASE.read_text()))
    built = tmp_path / "temperature_sets.txt"
    built.write_text(other_sets(CASE.read_text()))
    with pytest.raises(ValueError, match="'temp 125' built and 'no line' committed"):
        model_table.committed_change(built, committed, named=False)


def test_sets_of_another_corner_fail(tmp_path):
    built = tmp_path / "temperature_sets.txt"
    built.write_text(other_sets(CASE.read_text()).replace("corner tt", "corner ss_hot"))
    with pytest.raises(ValueError, match="corner ss_hot"):
        model_table.committed_change(built, CASE, named=False)


def test_missing_committed_table_fails(tmp_path):
    built = tmp_path / "ringclock_table.txt"
    built.write_text(CASE.read_text())
    with pytest.raises(ValueError, match="no committed table"):
        model_table.committed_change(built, tmp_path / "absent.txt")


def test_merge_joins_the_sets_by_temperature(tmp_path):
    base = tmp_path / "own.txt"
    base.write_text(own_set(CASE.read_text()))
    sets = tmp_path / "sets.txt"
    sets.write_text(other_sets(CASE.read_text()).replace("temp 125", "temp -40"))
    joined = model_table.merge(base, [sets], "joined")
    assert joined.startswith("# joined\n")
    assert model_table.temperatures(entries(joined)) == ["-40", "27"]
    assert joined.index("\ntemp -40\n") < joined.index("\ntemp 27\n")


def test_merge_puts_new_sets_in_place_of_the_base_ones(tmp_path):
    sets = tmp_path / "sets.txt"
    sets.write_text(other_sets(edited("dac 63 1.620000e-05", "dac 63 1.220000e-05")))
    joined = model_table.merge(CASE, [sets], "joined")
    found = dict(entries(joined))
    assert found["temp 125 dac 63"] == [1.22e-05]
    assert found["temp 27 dac 63"] == [1.625e-05]
    assert len(entries(joined)) == 25


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("corner tt", "corner ss_hot"), "not the base table's corner"),
    (lambda text: text + "mirror 2\n", "outside the base table"),
    (lambda text: text + "temp 125\n" + text.split("temp 125\n")[1], "a second set"),
])
def test_merge_refuses_sets_that_do_not_belong(tmp_path, damage, message):
    sets = tmp_path / "sets.txt"
    sets.write_text(damage(other_sets(CASE.read_text())))
    with pytest.raises(ValueError, match=message):
        model_table.merge(CASE, [sets], "joined")
