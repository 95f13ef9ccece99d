"""Track mode over a die temperature ramp, through the real-number model at the corner's recorded table.

The die calibrates at 27 C, ramps to -40 C, then to 125 C and back to -40 C at 50 C per ms. A second die on the same
table keeps its code frozen at done. Prints the tracking die's largest distance from 250 MHz after its first track
window, and the frozen die's drift over the same ramp.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["model/tb_model_track.sv", "model/ringclock_model.sv", "rtl/rc_cal.sv", "rtl/rc_clock_gate.sv"]
RESULT = re.compile(
    r"(?m)^track: code_cal = (\d+) f_cal_mhz = ([-+0-9.eE]+) error_pct = ([-+0-9.eE]+) "
    r"drift_pct = ([-+0-9.eE]+) frozen_min_mhz = ([-+0-9.eE]+) frozen_max_mhz = ([-+0-9.eE]+)\s*$")
SUMMARY = re.compile(r"(?m)^track: (\d+) windows, (\d+) steps, codes (\d+) to (\d+), worst error at ([-+0-9.]+) C\s*$")


class TrackError(RuntimeError):
    pass


def parse(text):
    """Figures of one run's output; a missing or repeated result line fails."""
    results = RESULT.findall(text)
    summaries = SUMMARY.findall(text)
    if len(results) != 1 or len(summaries) != 1:
        raise TrackError(f"expected one result and one summary line, found {len(results)} and {len(summaries)}")
    code, f_cal, error, drift, frozen_min, frozen_max = results[0]
    windows, steps, code_min, code_max, worst_temp = summaries[0]
    return {
        "code_cal": int(code),
        "f_cal_mhz": float(f_cal),
        "error_pct": float(error),
        "frozen_drift_pct": float(drift),
        "frozen_min_mhz": float(frozen_min),
        "frozen_max_mhz": float(frozen_max),
        "windows": int(windows),
        "steps": int(steps),
        "code_min": int(code_min),
        "code_max": int(code_max),
        "worst_temp_c": float(worst_temp),
    }


def run(table, folder):
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "tb_model_track.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(program), "-s", "tb_model_track"]
                           + [str(ROOT / source) for source in SOURCES], capture_output=True, text=True)
    if built.returncode != 0:
        raise TrackError(f"iverilog failed\n{built.stdout[-1500:]}{built.stderr[-1500:]}")
    ran = subprocess.run(["vvp", "-n", str(program), f"+ringclock_table={table}",
                          f"+samples={folder / 'track_samples.csv'}"], cwd=folder, capture_output=True, text=True)
    (folder / "track.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise TrackError(f"the track run failed\n{ran.stdout[-1500:]}{ran.stderr[-1500:]}")
    return parse(ran.stdout)


def main():
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        sys.exit("track: SIGNOFF_CORNER is not set")
    table = ROOT / "model" / "tables" / f"{corner}.txt"
    if not table.is_file():
        sys.exit(f"track: no recorded model table for corner {corner}")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "track_model" / corner))
    try:
        figures = run(table, folder)
    except TrackError as error:
        sys.exit(f"track: {error}")
    print(f"track: {figures['windows']} windows, {figures['steps']} steps, codes {figures['code_min']} to "
          f"{figures['code_max']}, worst at {figures['worst_temp_c']:.1f} C", file=sys.stderr)
    for name in ("code_cal", "f_cal_mhz", "error_pct", "frozen_drift_pct", "frozen_min_mhz", "frozen_max_mhz", "steps"):
        value = figures[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
