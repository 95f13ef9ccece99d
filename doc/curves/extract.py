"""Tables for the datasheet's curves, from the folders that signoff wrote."""

import argparse
import csv
import io
import math
import os
import re
import sys
from pathlib import Path

from ringclock import measure, ngspice, raw

ROOT = Path(__file__).resolve().parents[2]

CORNERS = list(ngspice.CORNERS)
CALIBRATE_FIGURES = ("code", "freq_mhz", "done_us", "duty_pct", "power_uw")
REFERENCE_CYCLE = 50e-9
CALIBRATE_PERIODS = 25
TRACK_EVERY_US = 20.0
FIGURE = re.compile(r"(\w+) = (\S+)$")
SWEEP = re.compile(r"code (\d+): (.+)$")
# the tune bench's supply points, which the curves do not use
PUSHING = re.compile(r"code \d+ vdd(?:33)?: (?:\d+\.\d{3}V=\d+\.\d{2} )+MHz,(?: \d+\.\d{3}V [-+]\d+\.\d{3})+ %/100mV$")


class InputError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise InputError(f"{where}: {text!r} is not a number")
    return value


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error.strerror})") from None


def parse_sweeps(path, unit):
    """Sweep lines 'code N: 1.0V=f ...' with unit V or C, and the 'name = value' figures of a command log."""
    sweeps = {}
    figures = {}
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        where = f"{path}:{line_number}"
        sweep = SWEEP.match(line)
        figure = FIGURE.match(line)
        if sweep:
            code = int(sweep[1])
            if code in sweeps:
                raise InputError(f"{where}: code {code} swept twice")
            points = []
            for field in sweep[2].split():
                point, equals, value = field.partition("=")
                if not equals or not point.endswith(unit):
                    raise InputError(f"{where}: garbled point {field!r}")
                points.append((number(point[:-1], where), number(value, where)))
            if len(points) < 2 or any(b[0] <= a[0] for a, b in zip(points, points[1:])):
                raise InputError(f"{where}: the {unit} points do not rise")
            sweeps[code] = points
        elif figure:
            figures[figure[1]] = number(figure[2], where)
        elif not PUSHING.match(line):
            raise InputError(f"{where}: garbled line {line[:60]!r}")
    if not sweeps:
        raise InputError(f"{path}: no sweep line")
    return sweeps, figures


def tune_rows(spec):
    rows = []
    for corner in CORNERS:
        path = spec / "tune" / corner / "command.log"
        sweeps, figures = parse_sweeps(path, "V")
        if figures.get("codes") != len(sweeps) or figures.get("code_low") != min(sweeps):
            raise InputError(f"{path}: its codes and code_low do not match its sweep lines")
        for code, points in sorted(sweeps.items()):
            rows += [(corner, code, f"{vctrl:.1f}", f"{mhz:.2f}") for vctrl, mhz in points]
    return rows


def post_figures(path):
    figures = {}
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        figure = FIGURE.match(line)
        if not figure or figure[1] not in CALIBRATE_FIGURES or figure[1] in figures:
            raise InputError(f"{path}:{line_number}: garbled line {line[:60]!r}")
        figures[figure[1]] = figure[2]
        number(figure[2], f"{path}:{line_number}")
    missing = [name for name in CALIBRATE_FIGURES if name not in figures]
    if missing:
        raise InputError(f"{path}: no {', '.join(missing)}")
    return figures


def calibrate_rows(spec):
    folder = spec / "calibrate"
    samples = sorted(int(path.name.rpartition("_")[2]) for path in folder.glob("tt_sample_*"))
    if samples != list(range(1, len(samples) + 1)):
        raise InputError(f"{folder}: mismatch samples {samples} are not numbered from 1 without a gap")
    names = CORNERS + [f"tt_sample_{sample}" for sample in samples]
    rows = []
    for name in names:
        figures = post_figures(folder / name / "post.log")
        rows.append((name, *(figures[figure] for figure in CALIBRATE_FIGURES)))
    return rows


def sequence_rows(spec):
    path = spec / "calibrate" / "tt" / "calibrate.raw"
    vdd = ngspice.CORNERS["tt"]["vdd"]
    try:
        wave = raw.read(path)
        time = wave["time"]
        clock = wave["v(clk_out)"]
        bits = [wave[f"v(trim{bit})"] for bit in range(6)]
        release = measure.crossings(time, wave["v(rstwire)"], vdd / 2, "rise")
        if len(release) != 1:
            raise InputError(f"{path}: reset released {len(release)} times")
        release = release[0]

        # bins start on the trim edges, which follow the reference clock, so that each bin holds one code
        edges = [moment for bit in bits for kind in ("rise", "fall")
                 for moment in measure.crossings(time, bit, vdd / 2, kind) if moment > release]
        if not edges:
            raise InputError(f"{path}: the trim code never changes after reset release")
        start = min(edges) - (min(edges) - release) // REFERENCE_CYCLE * REFERENCE_CYCLE
        rises = measure.crossings(time, clock, vdd / 2, "rise")

        # cycles before the ring first runs read 0 MHz, while the rail comes up after release
        rows = []
        running = False
        while start + REFERENCE_CYCLE <= time[-1]:
            stop = start + REFERENCE_CYCLE
            inside = rises[(rises >= start) & (rises < stop)]
            if len(inside) < 2 and running:
                raise InputError(f"{path}: {len(inside)} rising clock edges from {start * 1e6:.3f} us "
                                 f"to {stop * 1e6:.3f} us")
            middle = start + REFERENCE_CYCLE / 2
            code = measure.trim_code([measure.level_at(time, bit, middle) for bit in bits], vdd)
            running = len(inside) >= 2
            frequency = (len(inside) - 1) / (inside[-1] - inside[0]) if running else 0.0
            rows.append((f"{(middle - release) * 1e6:.4f}", code, f"{frequency / 1e6:.3f}"))
            start = stop
    except (raw.RawFileError, KeyError, ValueError, measure.MeasurementError) as error:
        raise InputError(f"{path}: {error}") from None
    if not rows:
        raise InputError(f"{path}: no whole reference cycle after reset release")
    return rows


def power_rows(spec):
    """Power of each domain at tt after done, over the calibrate bench's own 25 periods."""
    path = spec / "calibrate" / "tt" / "calibrate.raw"
    corner = ngspice.CORNERS["tt"]
    try:
        wave = raw.read(path)
        time = wave["time"]
        done = measure.crossings(time, wave["v(done)"], corner["vdd"] / 2, "rise")
        if len(done) != 1:
            raise InputError(f"{path}: done rose {len(done)} times")
        first, last = measure.period_span(time, wave["v(clk_out)"], corner["vdd"] / 2, start=done[0] + 20e-9,
                                          periods=CALIBRATE_PERIODS)
        rows = [(domain, f"{measure.average_power(time, corner[domain], wave[source], first, last) * 1e6:.3f}")
                for domain, source in (("vdd", "i(vsup)"), ("vdd33", "i(vsup33)"))]
    except (raw.RawFileError, KeyError, ValueError, measure.MeasurementError) as error:
        raise InputError(f"{path}: {error}") from None
    return rows


def corner_files(outputs, bench, name):
    """{corner: path} of a recorded bench's file, one run at every locked corner."""
    found = {}
    for output in outputs:
        paths = sorted(Path(output).glob(f"spec/{bench}/*/{name}"))
        if not paths:
            raise InputError(f"{output}: no spec/{bench}/CORNER/{name}")
        for path in paths:
            corner = path.parent.name
            if corner not in CORNERS:
                raise InputError(f"{path}: {corner} is not a locked corner")
            if corner in found:
                raise InputError(f"{path}: corner {corner} also in {found[corner]}")
            found[corner] = path
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise InputError(f"no {bench} run at {', '.join(missing)}")
    return found


def temperature_rows(outputs):
    found = {}
    for corner, path in corner_files(outputs, "temperature", "command.log").items():
        sweeps, figures = parse_sweeps(path, "C")
        if len(sweeps) != 1 or figures.get("code") not in sweeps:
            raise InputError(f"{path}: expected one sweep line at the printed code")
        found[corner] = (path, sweeps)

    rows = []
    for corner in CORNERS:
        for code, points in found[corner][1].items():
            rows += [(corner, code, f"{temp:g}", f"{mhz:.2f}") for temp, mhz in points]
    return rows


def track_rows(outputs, every_us):
    """Samples of the track bench's ramp at each locked corner, one every every_us."""
    found = {}
    for corner, path in corner_files(outputs, "track", "track_samples.csv").items():
        try:
            samples = list(csv.DictReader(read_text(path).splitlines()))
            points = [(number(row["time_us"], path), number(row["temp_c"], path),
                       number(row["f_tracking_mhz"], path), int(row["code_tracking"]),
                       number(row["f_frozen_mhz"], path), int(row["code_frozen"])) for row in samples]
        except (KeyError, TypeError, ValueError):
            raise InputError(f"{path}: a sample is missing a column or is not a number") from None
        if not points:
            raise InputError(f"{path}: no samples")
        found[corner] = (path, points)

    rows = []
    for corner in CORNERS:
        next_us = None
        for time_us, temp, f_tracking, code_tracking, f_frozen, code_frozen in found[corner][1]:
            if next_us is None or time_us >= next_us - 1e-6:
                rows.append((corner, f"{time_us:g}", f"{temp:.2f}", f"{f_tracking:.3f}", code_tracking,
                             f"{f_frozen:.3f}", code_frozen))
                next_us = time_us + every_us
    return rows


def table(run, header, rows):
    text = io.StringIO()
    text.write(f"# generated by doc/curves/extract.py from {run}\n")
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(header)
    writer.writerows(rows)
    return text.getvalue()


def write_all(out, tables):
    out.mkdir(parents=True, exist_ok=True)
    for name, text in tables.items():
        scratch = out / f".{name}.part"
        scratch.write_text(text)
        os.replace(scratch, out / name)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("spec", "temperature", "track"),
                        help="spec: tune.csv, calibrate.csv, sequence.csv and power.csv; temperature: temperature.csv; "
                             "track: track.csv")
    parser.add_argument("folders", nargs="*", type=Path,
                        help="spec: signoff's spec folder (default build/ci_c29c9d6/spec); "
                             "temperature: the --out folder of each recorded run")
    parser.add_argument("--run", required=True, help="the run the folders hold, for each table's first line")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/data")
    options = parser.parse_args(arguments)

    try:
        if options.mode == "spec":
            if len(options.folders) > 1:
                raise InputError("spec takes one folder")
            spec = options.folders[0] if options.folders else ROOT / "build/ci_c29c9d6/spec"
            if not spec.is_dir():
                raise InputError(f"{spec}: no such folder")
            tables = {
                "tune.csv": table(options.run, ("corner", "code", "vctrl_v", "f_mhz"), tune_rows(spec)),
                "calibrate.csv": table(options.run, ("where", "code", "f_mhz", "done_us", "duty_pct", "power_uw"),
                                       calibrate_rows(spec)),
                "sequence.csv": table(options.run, ("time_us", "code", "f_mhz"), sequence_rows(spec)),
                "power.csv": table(options.run, ("domain", "power_uw"), power_rows(spec)),
            }
        elif options.mode == "track":
            if not options.folders:
                raise InputError("track needs the folder of each recorded run")
            tables = {"track.csv": table(options.run, ("corner", "time_us", "temp_c", "f_tracking_mhz", "code_tracking",
                                                       "f_frozen_mhz", "code_frozen"),
                                         track_rows(options.folders, TRACK_EVERY_US))}
        else:
            if not options.folders:
                raise InputError("temperature needs the folder of each recorded run")
            tables = {"temperature.csv": table(options.run, ("corner", "code", "temp_c", "f_mhz"),
                                               temperature_rows(options.folders))}
    except InputError as error:
        sys.exit(f"extract.py: {error}")

    write_all(options.out, tables)
    for name in tables:
        print(options.out / name)


if __name__ == "__main__":
    main()
