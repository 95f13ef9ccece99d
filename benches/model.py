"""Block runs for the real-number model, the model at code 32 and 1.5 V, and the whole circuit at the same point.

The V-to-I is run alone over control voltage, the DAC alone over codes, and the core with its buffer over a forced
summing current, at the corner's own temperature. The grids leave out 1.5 V and code 32, so the comparison with the
whole circuit at that point tests the interpolation rather than repeating a grid value. Supply terms come from runs
a step either side of the corner, at the grid points next to the compared point. The table built here is then
compared with the same set of the corner's committed table in model/tables, which the logic bench reads, so a stale
one shows. The sets at other temperatures come from the temperature bench (benches/model_temperature.py).
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from ringclock import bench, measure, model_table, ngspice, raw

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ["model/tb_model_point.sv", "model/ringclock_model.sv", "rtl/rc_cal.sv", "rtl/rc_clock_gate.sv"]

CONTROLS = [round(0.8 + 0.1 * step, 1) for step in range(15) if step != 7]
CODES = [code for code in range(64) if code != 32]
CURRENTS_UA = [4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 18, 20, 22, 25, 28, 32]

# neighbours of the compared point, where the terms are taken
TERM_CONTROLS = (1.4, 1.6)
TERM_CODES = (31, 33)
VDD33_STEP = 0.15

# the mirror's design ratio; its own error is inside the core table, which is taken against the summing current
MIRROR = 1.0

CORE_STOP = 90e-9
CORE_SETTLE = 20e-9


def block_deck(vdd, vdd33, code_bits, temp=None, part="core"):
    """V-to-I and DAC, each into a diode like the mirror's input (part "sources"), or the core with its buffer on a
    forced current (part "core").

    The two parts share no node but the supplies, so each runs in a deck of its own. With the ring in the same deck
    every operating point of the V-to-I and DAC grids went through gmin stepping.
    """
    if part not in ("sources", "core"):
        raise ValueError(f"no block part {part!r}")
    trims = "\n".join(f"vtrim{k} trim{k} 0 {vdd if code_bits >> k & 1 else 0}" for k in range(6))
    head = f"""* ringclock blocks for the model, {part}
{bench.preamble(temp)}

* supplies and bench bias
vsup vdd 0 {vdd}
vsup33 vdd33 0 {vdd33}
vbench vbench 0 {vdd33}
ibench bref 0 10u
xbref bref bref vbench vbench sg13_hv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xbout ibias bref vdd33 vdd33 sg13_hv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
"""
    if part == "sources":
        return head + f"""
* V-to-I alone, into a copy of the mirror's diode
vcontrol vctrl 0 1.4
vmeter_vi vdd33 load_vi 0
xload_vi isum_vi isum_vi load_vi load_vi sg13_hv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=9.52u ps=17.36u
xvtoi isum_vi vctrl 0 rc_vtoi

* DAC alone, into a copy of the mirror's diode
{trims}
vmeter_dac vdd33 load_dac 0
xload_dac isum_dac isum_dac load_dac load_dac sg13_hv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=9.52u ps=17.36u
xdac ibias isum_dac trim0 trim1 trim2 trim3 trim4 trim5 0 vdd 0 rc_dac
.save i(vmeter_vi) i(vmeter_dac)
"""
    return head + f"""
* core on a forced summing current, on its rail and loaded as in the macro
iforce isum 0 12u
cwsum isum 0 10f
xbgr vg vref pbias vdd33 0 rc_bgr
xrail vg vref pbias vring vdd_low vdd vdd33 0 rc_vring
cwring vring 0 10f
xcore isum tap n1 n2 n3 n4 n5 vring vdd33 0 rc_core
cwtap tap 0 3f
xbuffer tap clk_out vdd 0 rc_buffer
cload clk_out 0 50f
xclockpin clock_in clk_out vdd 0 sg13g2_buf_1

.ic v(n1)=0
* trapezoidal steps of at most 50 ps, as in the point decks of the other benches
.option method=trap
.save v(clk_out)
"""


def op_lines(label, changes, meter):
    lines = [f"alter {source} dc={value}" for source, value in changes]
    return lines + ["op", f"let reading = i({meter})", f'echo "reading {label} $&reading"']


def code_changes(code, vdd):
    return [(f"vtrim{k}", vdd if code >> k & 1 else 0) for k in range(6)]


def tran_lines(name, changes):
    lines = [f"alter {source} dc={value}" for source, value in changes]
    return lines + [f"tran 25p {CORE_STOP:.4g} 0 50p", f"write {name}.raw v(clk_out)"]


def readings(log):
    found = {}
    for label, number in re.findall(r"(?m)^reading (\S+) ([-+0-9.eE]+)\s*$", log):
        found[label] = float(number)
    return found


def core_point(folder, name, vdd):
    wave = raw.read(folder / f"{name}.raw")
    time, clock = wave["time"], wave["v(clk_out)"]
    return (measure.frequency(time, clock, vdd / 2, start=CORE_SETTLE),
            measure.duty_cycle(time, clock, vdd / 2, start=CORE_SETTLE))


def block_runs(folder, vdd, vdd33, temp=None):
    """Grids at the corner, or at another die temperature: {control: A}, {code: A}, {current: (Hz, duty)}."""
    control = []
    for vctrl in CONTROLS:
        control += op_lines(f"vtoi:{vctrl:g}", [("vcontrol", vctrl)], "vmeter_vi")
    for code in CODES:
        control += op_lines(f"dac:{code}", code_changes(code, vdd), "vmeter_dac")
    deck = block_deck(vdd, vdd33, 0, temp, "sources") + ".control\n" + "\n".join(control) + "\n.endc\n"
    found = readings(ngspice.run(deck, folder, name="blocks"))

    control = []
    for microamps in CURRENTS_UA:
        control += tran_lines(f"core_{microamps}u", [("iforce", f"{microamps}u")])
    deck = block_deck(vdd, vdd33, 0, temp, "core") + ".control\n" + "\n".join(control) + "\n.endc\n"
    ngspice.run(deck, folder, name="core")
    try:
        vtoi = {vctrl: found[f"vtoi:{vctrl:g}"] for vctrl in CONTROLS}
        dac = {code: found[f"dac:{code}"] for code in CODES}
    except KeyError as missing:
        raise ngspice.SimulationError(f"{folder}/blocks.log: no reading {missing}") from None
    core = {microamps * 1e-6: core_point(folder, f"core_{microamps}u", vdd) for microamps in CURRENTS_UA}
    return vtoi, dac, core


def term_runs(folder, vdd, vdd33, core_current):
    """Relative sensitivities to vdd33 from central differences."""
    control = []
    for side, supply in (("low", vdd33 - VDD33_STEP), ("high", vdd33 + VDD33_STEP)):
        control += [f"alter vsup33 dc={supply:g}", f"alter vbench dc={supply:g}"]
        for vctrl in TERM_CONTROLS:
            control += op_lines(f"vtoi_vdd33_{side}:{vctrl:g}", [("vcontrol", vctrl)], "vmeter_vi")
        for code in TERM_CODES:
            control += op_lines(f"dac_vdd33_{side}:{code}", code_changes(code, vdd), "vmeter_dac")
    deck = block_deck(vdd, vdd33, 0, part="sources") + ".control\n" + "\n".join(control) + "\n.endc\n"
    found = readings(ngspice.run(deck, folder, name="terms"))

    # the core follows vdd33 through its rail and its mirror, and vdd only through the buffer
    control = [f"alter iforce dc={core_current:.6g}"]
    for side, supply in (("low", vdd33 - VDD33_STEP), ("high", vdd33 + VDD33_STEP)):
        control += tran_lines(f"core_vdd33_{side}", [("vsup33", f"{supply:g}"), ("vbench", f"{supply:g}")])
    deck = block_deck(vdd, vdd33, 0, part="core") + ".control\n" + "\n".join(control) + "\n.endc\n"
    ngspice.run(deck, folder, name="terms_core")

    def relative(block, kind, points, span):
        try:
            return sum((found[f"{block}_{kind}_high:{point:g}"] - found[f"{block}_{kind}_low:{point:g}"])
                       / (found[f"{block}_{kind}_high:{point:g}"] + found[f"{block}_{kind}_low:{point:g}"]) * 2 / span
                       for point in points) / len(points)
        except KeyError as missing:
            raise ngspice.SimulationError(f"{folder}/terms.log: no reading {missing}") from None

    terms = {"vtoi_vdd33": relative("vtoi", "vdd33", TERM_CONTROLS, 2 * VDD33_STEP),
             "dac_vdd33": relative("dac", "vdd33", TERM_CODES, 2 * VDD33_STEP)}
    low = core_point(folder, "core_vdd33_low", vdd)[0]
    high = core_point(folder, "core_vdd33_high", vdd)[0]
    terms["core_vdd33"] = (high - low) / (high + low) * 2 / (2 * VDD33_STEP)
    return terms


def provenance(netlist):
    """'rc_core: extracted by Magic; rc_vtoi: schematic' from the comment above each subcircuit of a netlist."""
    if not netlist:
        return "cells/ schematics"
    text = Path(netlist).read_text()
    found = re.findall(r"(?m)^\* (rc_\w+)(?:, (.+))?\n\.subckt \1\b", text)
    return "; ".join(f"{cell}: {how or 'schematic'}" for cell, how in found)


def write_table(path, corner, vdd, vdd33, temp, vtoi, dac, core, terms):
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    lines = [f"# generated by benches/model.py, corner {corner}, mismatch seed {seed}",
             f"# {provenance(os.environ.get('SIGNOFF_NETLIST'))}",
             f"corner {corner}", f"at vdd {vdd:g}", f"at vdd33 {vdd33:g}", f"at temp {temp:g}", "at ibias 1e-05",
             f"mirror {MIRROR:g}"]
    lines += [f"term {name} {value:.6e}" for name, value in terms.items()]
    lines += model_table.set_lines(temp, vtoi, dac, core, MIRROR)
    path.write_text("\n".join(lines) + "\n")


def model_point(folder, table):
    """(Hz, duty) that the model gives at code 32 and 1.5 V, from Icarus."""
    program = folder / "model_point.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(ROOT / source) for source in MODEL_SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ngspice.SimulationError(f"iverilog: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(program), f"+ringclock_table={table}"], cwd=folder, capture_output=True, text=True)
    (folder / "model_point.log").write_text(ran.stdout + ran.stderr)
    figures = dict(re.findall(r"(?m)^model: (f_hz|duty) = ([-+0-9.eE]+)\s*$", ran.stdout))
    if ran.returncode != 0 or set(figures) != {"f_hz", "duty"}:
        raise ngspice.SimulationError(f"{folder}/model_point.log: the model gave no frequency and duty")
    return float(figures["f_hz"]), float(figures["duty"])


def main():
    corner = bench.corner_name()
    folder = Path(os.environ.get("SIGNOFF_DIR", f"build/model/{corner}"))
    folder.mkdir(parents=True, exist_ok=True)
    vdd, vdd33, temp = bench.supplies()

    vtoi, dac, core = block_runs(folder, vdd, vdd33, temp)
    nearest = min(core, key=lambda current: abs(core[current][0] - 250e6))
    terms = term_runs(folder, vdd, vdd33, nearest)
    table = folder / "ringclock_table.txt"
    write_table(table, corner, vdd, vdd33, temp, vtoi, dac, core, terms)

    model_f, model_duty = model_point(folder, table)
    circuit_f = bench.frequency(32, 1.5, folder / "whole_code32")

    print(f"vtoi_1v4_ua = {vtoi[1.4] * 1e6:.4f}", file=sys.stderr)
    print(f"dac_31_ua = {dac[31] * 1e6:.4f}", file=sys.stderr)
    for name, value in terms.items():
        print(f"{name} = {value:.4g}", file=sys.stderr)
    print(f"model_f_mhz = {model_f / 1e6:.3f}")
    print(f"model_duty_pct = {model_duty * 100:.2f}")
    print(f"circuit_f_mhz = {circuit_f / 1e6:.3f}")
    print(f"error_pct = {abs(model_f - circuit_f) / circuit_f * 100:.3f}")

    # against the committed table that the logic bench reads
    change, where = model_table.committed_change(table, ROOT / "model" / "tables" / f"{corner}.txt")
    if where:
        print(f"largest table change at '{where}'", file=sys.stderr)
    print(f"table_change_pct = {change * 100:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
