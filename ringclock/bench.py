"""Decks of the whole macro at one trim code and control voltage, for the command benches."""

import os
from pathlib import Path

from . import measure, ngspice, raw

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["rc_vtoi", "rc_dac", "rc_bgr", "rc_vring", "rc_mirror", "rc_ring", "rc_core", "rc_buffer"]


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def supplies():
    """(vdd, vdd33, temp) of the corner this command runs at."""
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDD33"]), float(os.environ["SIGNOFF_TEMP"])
    corner = ngspice.CORNERS[corner_name()]
    return corner["vdd"], corner["vdd33"], corner["temp"]


def preamble(temp=None):
    """Models and cells: signoff's header and netlist when it runs the bench, else the kit and cells/."""
    # the top level comes first, so that a parameter in signoff's header overrides its default
    lines = [f".include {ROOT}/top/ringclock.spice"]
    if os.environ.get("SIGNOFF_HEADER"):
        lines += [f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    else:
        corner = ngspice.CORNERS[corner_name()]
        vdd, vdd33, base_temp = supplies()
        lines += ngspice.model_lines(corner["process"], corner["res"], corner["cap"], hbt=corner["hbt"])
        lines += [f".include {ROOT}/cells/{cell}.spice" for cell in CELLS]
        lines += [f".include {ngspice.STDCELL}", f".temp {base_temp}", f".param vdd={vdd} vdd33={vdd33}"]
    if temp is not None:
        lines.append(f".temp {temp}")
    return "\n".join(lines)


def sources(vctrl, ac=""):
    """Supplies, the bench bias and the control source at DC, as every command bench feeds the macro.

    The bench bias is a thick-oxide PMOS mirror, which cannot lift ibias above vdd33, and its reference branch
    has a supply of its own. ac adds an AC term to the control source for a noise run.
    """
    return f"""* supplies and bench bias
vsup vdd 0 {{vdd}}
vsup33 vdd33 0 {{vdd33}}
vbench vbench 0 {{vdd33}}
ibench bref 0 10u
xbref bref bref vbench vbench sg13_hv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xbout ibias bref vdd33 vdd33 sg13_hv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* control through its source impedance
vctrl csrc 0 dc {vctrl} {ac}
rctrl csrc vctrl 1k"""


def core_supply(vdd=None):
    """Core supply in V: the corner's, or a moved value given as vdd."""
    if vdd is None:
        return supplies()[0]
    if not isinstance(vdd, (int, float)) or not 0 < vdd < 2:
        raise ValueError(f"core supply {vdd!r} V is not a supply for the core")
    return float(vdd)


def control_supply(vdd33=None):
    """Control-domain supply in V: the corner's, or a moved value given as vdd33."""
    if vdd33 is None:
        return supplies()[1]
    if not isinstance(vdd33, (int, float)) or not 2 < vdd33 < 4:
        raise ValueError(f"control supply {vdd33!r} V is not a supply for the thick-oxide domain")
    return float(vdd33)


def point_deck(code, vctrl, stop=80e-9, temp=None, vdd=None, vdd33=None):
    """Deck of one point. vdd moves the core supply from the corner's, with the trim drivers on it. vdd33 moves
    the control domain and the bench bias's own supply together, as both are fed from {vdd33}."""
    supply = core_supply(vdd)
    control = control_supply(vdd33)
    bits = "\n".join(f"vt{k} tsrc{k} 0 {supply if code >> k & 1 else 0}\n"
                     f"xdrive{k} trim{k} tsrc{k} vdd 0 sg13g2_buf_1" for k in range(6))

    # the last .param of a name holds, so these override the corner's
    moved = ""
    title = ""
    if vdd is not None:
        moved += f"\n\n* core supply moved from the corner's\n.param vdd={supply:.6g}"
        title += f", core supply {supply:.6g} V"
    if vdd33 is not None:
        moved += f"\n\n* control supply moved from the corner's\n.param vdd33={control:.6g}"
        title += f", control supply {control:.6g} V"
    return f"""* ringclock at code {code}, {vctrl} V control{title}
{preamble(temp)}{moved}

{sources(vctrl)}

* trim code through kit drivers
{bits}

xtop vdd vdd33 0 vctrl ibias trim0 trim1 trim2 trim3 trim4 trim5 clk_out ringclock

* 50 fF and the logic's clock input
cload clk_out 0 50f
xclock clock_in clk_out vdd 0 sg13g2_buf_1

.ic v(xtop.n1)=0
* trapezoidal steps of at most 50 ps read the ring within 0.04 % of gear at 25 ps in two thirds of the time
.option method=trap
.save v(clk_out)
.control
tran 25p {stop:.4g} 0 50p
write point.raw v(clk_out)
.endc
"""


def frequency(code, vctrl, folder, temp=None, stop=80e-9, settle=30e-9, vdd=None, vdd33=None):
    """Output frequency in Hz at a trim code and control voltage, from a short transient.

    vdd moves the core supply from the corner's, and vdd33 the control domain with the bench bias.
    """
    folder = Path(folder)
    ngspice.run(point_deck(code, vctrl, stop, temp, vdd, vdd33), folder)
    wave = raw.read(folder / "point.raw")
    return measure.frequency(wave["time"], wave["v(clk_out)"], core_supply(vdd) / 2, start=settle)
