import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["model/tb_model_point.sv", "model/ringclock_model.sv", "rtl/rc_cal.sv", "rtl/rc_clock_gate.sv"]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


bench_model = load("bench_model", "benches/model.py")
records = load("model_records", "model/records.py")


def block_rows(scale=1.0, duty=0.45):
    """Straight-line blocks: 4 uA at 1.0 V rising 13.5 uA/V, 0.5 uA plus 0.25 uA a code, 20 MHz a microamp."""
    lines = [f"vtoi {v} {(4.0 + 13.5 * (v - 1.0)) * 1e-6:.6e}" for v in (1.0, 1.2, 1.4, 1.6, 1.8, 2.0)]
    lines += [f"dac {code} {(0.5 + 0.25 * code) * 1e-6:.6e}" for code in range(64) if code != 32]
    lines += [f"core {amps * 1e-6:.6e} {20e6 * scale * amps:.6e} {duty}" for amps in (5, 10, 15, 20, 25, 30, 45)]
    return lines


def table_text(mirror=1.0, duty=0.45, sets=((27, 1.0),)):
    """A table whose core runs at a scale of the straight line at each set's temperature."""
    lines = ["# straight-line blocks", "corner tt", "at vdd 1.2", "at vdd33 3.3", "at temp 27", "at ibias 1e-05",
             f"mirror {mirror}", "term vtoi_vdd33 0", "term dac_vdd33 0", "term core_vdd33 0"]
    for temp, scale in sets:
        lines += [f"temp {temp}"] + block_rows(scale, duty)
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    path = folder / "point.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path)] + [str(ROOT / source) for source in SOURCES], check=True)
    return path


def point(program, table, *plusargs):
    ran = subprocess.run(["vvp", "-n", str(program), f"+ringclock_table={table}", *plusargs],
                         capture_output=True, text=True, cwd=table.parent)
    figures = dict(re.findall(r"(?m)^model: (f_hz|duty) = (\S+)$", ran.stdout))
    return ran.returncode, {name: float(value) for name, value in figures.items()}


def test_point_is_the_composed_blocks(program, tmp_path):
    # 10.75 uA from the V-to-I at 1.5 V and 8.5 uA from the DAC at code 32 give 19.25 uA, 385 MHz
    table = tmp_path / "table.txt"
    table.write_text(table_text())
    status, figures = point(program, table)
    assert status == 0
    assert figures["f_hz"] == pytest.approx(385e6, rel=1e-4)
    assert figures["duty"] == pytest.approx(0.45, abs=1e-3)


def test_mirror_scales_the_ring_current(program, tmp_path):
    table = tmp_path / "table.txt"
    table.write_text(table_text(mirror=2.0))
    status, figures = point(program, table)
    assert status == 0
    assert figures["f_hz"] == pytest.approx(770e6, rel=1e-4)


THREE_SETS = ((-40, 1.1), (27, 1.0), (125, 0.9))


@pytest.mark.parametrize("temp, scale", [(-40, 1.1), (27, 1.0), (125, 0.9)])
def test_each_set_at_its_own_temperature(program, tmp_path, temp, scale):
    table = tmp_path / "table.txt"
    table.write_text(table_text(sets=THREE_SETS))
    status, figures = point(program, table, f"+temp={temp}")
    assert status == 0
    assert figures["f_hz"] == pytest.approx(385e6 * scale, rel=1e-4)


def test_parabola_between_the_sets(program, tmp_path):
    # a scale of 1.0 - 0.1 (T - 27) / 67 at -40 and 1.0 - 0.1 (T - 27) / 98 at 125 is the parabola through them
    table = tmp_path / "table.txt"
    table.write_text(table_text(sets=THREE_SETS))
    status, figures = point(program, table, "+temp=76")
    weights = [(76 - 27) * (76 - 125) / ((-40 - 27) * (-40 - 125)), (76 + 40) * (76 - 125) / ((27 + 40) * (27 - 125)),
               (76 + 40) * (76 - 27) / ((125 + 40) * (125 - 27))]
    assert status == 0
    assert figures["f_hz"] == pytest.approx(385e6 * (1.1 * weights[0] + weights[1] + 0.9 * weights[2]), rel=1e-4)


def test_two_sets_give_a_straight_line(program, tmp_path):
    table = tmp_path / "table.txt"
    table.write_text(table_text(sets=((27, 1.0), (127, 0.9))))
    status, figures = point(program, table, "+temp=77")
    assert status == 0
    assert figures["f_hz"] == pytest.approx(385e6 * 0.95, rel=1e-4)


def test_die_outside_the_sets_is_held_at_the_end(program, tmp_path):
    table = tmp_path / "table.txt"
    table.write_text(table_text(sets=THREE_SETS))
    ran = subprocess.run(["vvp", "-n", str(program), f"+ringclock_table={table}", "+temp=150"],
                         capture_output=True, text=True, cwd=tmp_path)
    assert ran.returncode == 0
    assert "outside the table's -40.0 to 125.0 C" in ran.stdout
    assert float(re.search(r"(?m)^model: f_hz = (\S+)$", ran.stdout).group(1)) == pytest.approx(385e6 * 0.9, rel=1e-4)


def test_one_set_has_no_temperature_dependence(program, tmp_path):
    table = tmp_path / "table.txt"
    table.write_text(table_text())
    status, figures = point(program, table, "+temp=125")
    assert status == 0
    assert figures["f_hz"] == pytest.approx(385e6, rel=1e-4)


def test_held_code(program, tmp_path):
    # 10.75 uA and 0.5 + 0.25 * 15 uA give 15 uA, 300 MHz
    table = tmp_path / "table.txt"
    table.write_text(table_text())
    status, figures = point(program, table, "+code=15")
    assert status == 0
    assert figures["f_hz"] == pytest.approx(300e6, rel=1e-4)


@pytest.mark.parametrize("code", ["64", "-1", "x"])
def test_bad_held_code_fails(program, tmp_path, code):
    table = tmp_path / "table.txt"
    table.write_text(table_text())
    status, figures = point(program, table, f"+code={code}")
    assert status != 0 and not figures


def test_missing_table_fails(program, tmp_path):
    status, figures = point(program, tmp_path / "absent.txt")
    assert status != 0 and not figures


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("dac 33 ", "dac 33 x"),
    lambda text: text.replace("term core_vdd33 0\n", ""),
    lambda text: "\n".join(line for line in text.split("\n") if not line.startswith("core ")),
    lambda text: text.replace("vtoi 1.4 ", "vtoi 1.0 "),
    lambda text: text + "gain 3\n",
    lambda text: text.replace("temp 27\n", ""),
    lambda text: text + "term core_temp 0\n",
    lambda text: text.replace("temp 125", "temp 20"),
    lambda text: text.replace("temp 125", "temp 125 C"),
    lambda text: text + "temp 150\n" + "\n".join(block_rows()) + "\n",
    lambda text: text.split("temp 125")[0] + "temp 125\n" + "\n".join(block_rows()[:-7]) + "\n",
])
def test_garbled_table_fails(program, tmp_path, damage):
    table = tmp_path / "table.txt"
    table.write_text(damage(table_text(sets=THREE_SETS)))
    status, figures = point(program, table)
    assert status != 0 and not figures


def test_readings_keep_sign_and_label():
    log = "noise\nreading vtoi:1.4 8.907E-06\nreading dac:31 -1.5E-07\nreading core one\n"
    assert bench_model.readings(log) == {"vtoi:1.4": 8.907e-06, "dac:31": -1.5e-07}


def test_provenance_names_each_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells\n* rc_core, extracted by Magic\n.subckt rc_core a b\n.ends\n"
                       "* rc_vtoi\n.subckt rc_vtoi a b\n.ends\n")
    assert bench_model.provenance(str(netlist)) == "rc_core: extracted by Magic; rc_vtoi: schematic"


def test_grids_leave_out_the_compared_point():
    assert 1.5 not in bench_model.CONTROLS and 32 not in bench_model.CODES
    assert min(bench_model.CONTROLS) < 1.5 < max(bench_model.CONTROLS)
    assert 31 in bench_model.CODES and 33 in bench_model.CODES


def sections(tmp_path, sample_text):
    nominal = tmp_path / "nominal.txt"
    sample = tmp_path / "sample.txt"
    nominal.write_text(table_text())
    sample.write_text(sample_text)
    return (records.only_set(records.read_table(nominal)[1], nominal),
            records.only_set(records.read_table(sample)[1], sample))


def test_spread_is_a_ratio_on_one_grid(tmp_path):
    nominal, sample = sections(tmp_path, table_text().replace("dac 33 8.750000e-06", "dac 33 9.625000e-06"))
    ratios = records.spread(nominal, sample)
    assert ratios["dac"][32] == pytest.approx([1.1])
    assert ratios["dac"][31] == pytest.approx([1.0])


def test_spread_refuses_another_grid(tmp_path):
    nominal, sample = sections(tmp_path, table_text().replace("vtoi 1.2 ", "vtoi 1.3 "))
    with pytest.raises(records.RecordError):
        records.spread(nominal, sample)


def test_garbled_record_table_fails(tmp_path):
    table = tmp_path / "table.txt"
    table.write_text(table_text().replace("core 5.000000e-06", "core five"))
    with pytest.raises(records.RecordError):
        records.read_table(table)


def test_spread_applies_to_every_set(tmp_path):
    nominal, sample = sections(tmp_path, table_text().replace("dac 33 8.750000e-06", "dac 33 9.625000e-06"))
    corner = tmp_path / "corner.txt"
    corner.write_text(table_text(sets=THREE_SETS))
    kept, sets = records.read_table(corner)
    spread_table = tmp_path / "spread.txt"
    spread_table.write_text(records.apply(kept, sets, records.spread(nominal, sample), "sample spread"))
    _, spread_sets = records.read_table(spread_table)
    assert list(spread_sets) == ["-40", "27", "125"]
    for temp in spread_sets:
        assert spread_sets[temp]["dac"][32] == pytest.approx([33, 9.625e-06])
        for row, recorded in zip(spread_sets[temp]["core"], sets[temp]["core"]):
            assert row == pytest.approx(recorded, rel=1e-6)


def test_mismatch_table_of_three_sets_is_refused(tmp_path):
    table = tmp_path / "table.txt"
    table.write_text(table_text(sets=THREE_SETS))
    with pytest.raises(records.RecordError, match="one set"):
        records.only_set(records.read_table(table)[1], table)


temperature_record = load("model_temperature_record", "model/temperature.py")


def test_temperature_record_points(tmp_path):
    record = tmp_path / "temperature.csv"
    record.write_text("# generated by a test\ncorner,code,temp_c,f_mhz\ntt,15,-40,242.27\ntt,15,27,246.50\n"
                      "tt,15,125,242.63\nff_cold,17,27,249.94\n")
    points, first = temperature_record.recorded_points(record)
    assert points == {"tt": (15, [(-40.0, 242.27), (27.0, 246.5), (125.0, 242.63)]), "ff_cold": (17, [(27.0, 249.94)])}
    assert first == "# generated by a test"
    assert temperature_record.drift([242.27, 246.5, 242.63], 246.5) == pytest.approx(4.23 / 246.5 * 100)


@pytest.mark.parametrize("rows", ["tt,15,27,246.50\ntt,16,125,242.63\n", "tt,15,27,fast\n", "tt,15,27\n", ""])
def test_temperature_record_refuses_bad_rows(tmp_path, rows):
    record = tmp_path / "temperature.csv"
    record.write_text("# generated by a test\ncorner,code,temp_c,f_mhz\n" + rows)
    with pytest.raises(temperature_record.RecordError):
        temperature_record.recorded_points(record)
