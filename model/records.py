"""Calibration through the real-number model, over the corners' tables and the mismatch samples' spread.

Each mismatch sample's block rows at tt are divided by the nominal tt rows point by point, and that ratio is applied
to every set of every corner's table, so each corner is calibrated once as recorded and once for each sample's
spread.
Writes a CSV of every calibration and prints the trim error's distribution.
"""

import argparse
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["model/tb_model_cal.sv", "model/ringclock_model.sv", "rtl/rc_cal.sv", "rtl/rc_clock_gate.sv"]
RESULT = re.compile(r"(?m)^model: code = (\d+) f_mhz = ([-+0-9.eE]+) done_us = ([-+0-9.eE]+) error_pct = ([-+0-9.eE]+)\s*$")


class RecordError(RuntimeError):
    pass


def read_table(path):
    """(named lines kept as they are, {temperature: {block: [[numbers]]}}) of a model table, sets in their order."""
    kept, sets, current = [], {}, None
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if words and words[0] == "temp":
            current = sets.setdefault(words[1], {"vtoi": [], "dac": [], "core": []})
        elif words and words[0] in ("vtoi", "dac", "core"):
            if current is None:
                raise RecordError(f"{path}:{number}: block row before the first temp line")
            try:
                current[words[0]].append([float(word) for word in words[1:]])
            except ValueError:
                raise RecordError(f"{path}:{number}: not a number in {line!r}") from None
        else:
            kept.append(line)
    if not sets or not all(rows for blocks in sets.values() for rows in blocks.values()):
        raise RecordError(f"{path}: a block is empty")
    return kept, sets


def only_set(sets, path):
    if len(sets) != 1:
        raise RecordError(f"{path}: a mismatch table holds one set, not {len(sets)}")
    return next(iter(sets.values()))


def spread(nominal, sample):
    """{block: [ratio of each row's values]} of a sample's set against the nominal one, on the same grid."""
    ratios = {}
    for block, rows in nominal.items():
        other = sample[block]
        if [row[0] for row in rows] != [row[0] for row in other]:
            raise RecordError(f"the {block} grids of the sample and the nominal table differ")
        ratios[block] = [[b / a for a, b in zip(row[1:], row_other[1:])] for row, row_other in zip(rows, other)]
    return ratios


def apply(kept, sets, ratios, note):
    """Table text with a sample's ratios applied to every set, the spread taken as the same at every temperature."""
    lines = [line for line in kept if line.startswith("#")] + [f"# {note}"]
    lines += [line for line in kept if line and not line.startswith("#")]
    for temp, blocks in sets.items():
        lines.append(f"temp {temp}")
        for block, rows in blocks.items():
            factors_of = ratios[block] if ratios else [[1.0] * (len(row) - 1) for row in rows]
            if len(factors_of) != len(rows):
                raise RecordError(f"the {block} grid at {temp} C differs from the mismatch tables'")
            for row, factors in zip(rows, factors_of):
                values = [value * factor for value, factor in zip(row[1:], factors)]
                first = f"{int(row[0])}" if block == "dac" else f"{row[0]:.6e}"
                lines.append(f"{block} {first} " + " ".join(f"{value:.6e}" for value in values))
    return "\n".join(lines) + "\n"


def calibrate(program, table):
    ran = subprocess.run(["vvp", "-n", str(program), f"+ringclock_table={table}"], cwd=table.parent,
                         capture_output=True, text=True)
    found = RESULT.findall(ran.stdout)
    if ran.returncode != 0 or len(found) != 1:
        raise RecordError(f"{table}: the model's calibration gave no result\n{ran.stdout[-600:]}{ran.stderr[-600:]}")
    code, f_mhz, done_us, error_pct = found[0]
    return int(code), float(f_mhz), float(done_us), float(error_pct)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", required=True, help="recorded corner tables")
    parser.add_argument("--nominal", required=True, help="nominal tt table of the mismatch run")
    parser.add_argument("--samples", nargs="+", required=True, help="tt tables of the mismatch samples")
    parser.add_argument("--work", default="build/model_records/calibrations")
    parser.add_argument("--out", required=True)
    parser.add_argument("--run", required=True, help="words naming the run the tables came from")
    options = parser.parse_args()

    work = Path(options.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    program = work / "model_cal.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(ROOT / source) for source in SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RecordError(f"iverilog: {compiled.stderr.strip()}")

    nominal = only_set(read_table(options.nominal)[1], options.nominal)
    ratios = {"recorded": None}
    for path in options.samples:
        sample = only_set(read_table(path)[1], path)
        ratios[Path(path).parent.name] = spread(nominal, sample)

    rows = []
    for corner_path in options.corners:
        kept, sections = read_table(corner_path)
        corner = Path(corner_path).stem
        for name, ratio in ratios.items():
            table = work / f"{corner}_{name}.txt"
            table.write_text(apply(kept, sections, ratio, f"{name} mismatch spread applied by model/records.py"))
            rows.append((corner, name) + calibrate(program, table))

    lines = [f"# generated by model/records.py from {options.run}",
             "corner,spread,code,f_mhz,done_us,error_pct"]
    lines += [f"{corner},{name},{code},{f_mhz:.3f},{done_us:.4f},{error:.3f}" for corner, name, code, f_mhz, done_us, error in rows]
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    Path(options.out).write_text("\n".join(lines) + "\n")

    errors = [row[5] for row in rows]
    print(f"calibrations = {len(rows)}")
    print(f"error_mean_pct = {statistics.mean(errors):.3f}")
    print(f"error_sigma_pct = {statistics.stdev(errors):.3f}")
    print(f"error_min_pct = {min(errors):.3f}")
    print(f"error_max_pct = {max(errors):.3f}")
    print(f"done_max_us = {max(row[4] for row in rows):.4f}")
    for corner in dict.fromkeys(row[0] for row in rows):
        mine = [row[5] for row in rows if row[0] == corner]
        print(f"{corner}: error {min(mine):.2f} to {max(mine):.2f} %, codes "
              f"{min(row[2] for row in rows if row[0] == corner)} to {max(row[2] for row in rows if row[0] == corner)}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
