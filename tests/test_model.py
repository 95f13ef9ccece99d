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


def table_text(mirror=1.0, core_temp=0.0, duty=0.45):
    """Straight-line blocks: 4 uA at 1.0 V rising 13.5 uA/V, 0.5 uA plus 0.25 uA a code, 20 MHz a microamp."""
    lines = ["# straight-line blocks", "corner tt", "at vdd 1.2", "at vdd33 3.3", "at temp 27", "at ibias 1e-05",
             f"mirror {mirror}"]
    lines += [f"vtoi {v} {(4.0 + 13.5 * (v - 1.0)) * 1e-6:.6e}" for v in (1.0, 1.2, 1.4, 1.6, 1.8, 2.0)]
    lines += [f"dac {code} {(0.5 + 0.25 * code) * 1e-6:.6e}" for code in range(64) if code != 32]
    lines += [f"core {amps * 1e-6:.6e} {20e6 * amps:.6e} {duty}" for amps in (5, 10, 15, 20, 25, 30, 45)]
    lines += ["term vtoi_vdd33 0", "term vtoi_temp 0", "term dac_vdd33 0", "term dac_temp 0", "term core_vdd 0",
              f"term core_temp {core_temp}"]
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


def test_temperature_term(program, tmp_path):
    table = tmp_path / "table.txt"
    table.write_text(table_text(core_temp=-0.002))
    status, figures = point(program, table, "+temp=37")
    assert status == 0
    assert figures["f_hz"] == pytest.approx(385e6 * 0.98, rel=1e-4)


def test_missing_table_fails(program, tmp_path):
    status, figures = point(program, tmp_path / "absent.txt")
    assert status != 0 and not figures


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("dac 33 ", "dac 33 x"),
    lambda text: text.replace("term core_vdd 0\n", ""),
    lambda text: "\n".join(line for line in text.split("\n") if not line.startswith("core ")),
    lambda text: text.replace("vtoi 1.4 ", "vtoi 1.0 "),
    lambda text: text + "gain 3\n",
])
def test_garbled_table_fails(program, tmp_path, damage):
    table = tmp_path / "table.txt"
    table.write_text(damage(table_text()))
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
    return records.read_table(nominal)[1], records.read_table(sample)[1]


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
