import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("bench_track", ROOT / "benches/track.py")
track = importlib.util.module_from_spec(spec)
sys.modules["bench_track"] = track
spec.loader.exec_module(track)

RESULT = ("track: code_cal = 15 f_cal_mhz = 247.1671 error_pct = 1.2033 drift_pct = 1.6635 "
          "frozen_min_mhz = 245.4872 frozen_max_mhz = 249.5989")
SUMMARY = "track: 155 windows, 3 steps, codes 15 to 16, worst error at 20.0 C"


def table_text(per_kelvin):
    """Straight-line blocks: 12.5 uA and 250 MHz at code 10 and 1.5 V, 0.15 uA a code, 20 MHz a microamp at 27 C.

    The core's frequency moves per_kelvin of its 27 C value a kelvin, in sets at -40, 27 and 125 C.
    """
    lines = ["# straight-line blocks", "corner tt", "at vdd 1.2", "at vdd33 3.3", "at temp 27", "at ibias 1e-05",
             "mirror 1", "term vtoi_vdd33 0", "term dac_vdd33 0", "term core_vdd33 0"]
    for temp in (-40, 27, 125):
        scale = 1 + per_kelvin * (temp - 27)
        lines += [f"temp {temp}"]
        lines += [f"vtoi {v} {(11.0 + 13.5 * (v - 1.5)) * 1e-6:.6e}" for v in (1.0, 1.2, 1.4, 1.6, 1.8, 2.0)]
        lines += [f"dac {code} {0.15 * code * 1e-6:.6e}" for code in range(64)]
        lines += [f"core {amps * 1e-6:.6e} {20e6 * amps * scale:.6e} 0.5" for amps in (5, 10, 15, 20, 25, 30)]
    return "\n".join(lines) + "\n"


def test_parse_takes_the_figures():
    figures = track.parse(f"model: ring runs\n{SUMMARY}\n{RESULT}\n")
    assert figures["code_cal"] == 15
    assert figures["error_pct"] == pytest.approx(1.2033)
    assert figures["frozen_drift_pct"] == pytest.approx(1.6635)
    assert (figures["code_min"], figures["code_max"], figures["steps"]) == (15, 16, 3)


@pytest.mark.parametrize("text", [SUMMARY, RESULT, f"{SUMMARY}\n{RESULT}\n{RESULT}",
                                  f"{SUMMARY}\n{RESULT.replace('1.2033', 'nan?')}", ""])
def test_parse_fails_on_missing_repeated_or_garbled_lines(text):
    with pytest.raises(track.TrackError):
        track.parse(text)


def test_ramp_through_a_straight_line_table(tmp_path):
    # f rises 0.05 % a kelvin at a held code, so the frozen die spans 165 K x 0.05 % = 8.25 % of its 27 C
    # frequency, and the tracking die must step the code up when cold and down when hot
    table = tmp_path / "table.txt"
    table.write_text(table_text(5e-4))
    figures = track.run(table, tmp_path / "run")
    assert figures["code_cal"] == 10
    assert figures["frozen_drift_pct"] == pytest.approx(8.25, abs=0.05)
    assert figures["code_min"] < figures["code_cal"] < figures["code_max"]
    assert figures["error_pct"] < 2.0
    assert (tmp_path / "run/track_samples.csv").stat().st_size > 0
