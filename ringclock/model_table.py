"""Tables of the real-number model: block rows in one set for each die temperature, and their comparison.

A table holds named lines (corner, at, mirror, term) and, after each line "temp T", the V-to-I, DAC and core rows
taken at die temperature T. The model bench writes the set at the corner's own temperature with the named lines,
and the temperature bench the other sets. `python3 -m ringclock.model_table merge` joins them into the table that
the model reads.
"""

import argparse
import math
import sys
from pathlib import Path

# key fields and value fields of each kind of data line
FIELDS = {"corner": (1, 0), "at": (1, 1), "mirror": (0, 1), "term": (1, 1), "temp": (1, 0),
          "vtoi": (1, 1), "dac": (1, 1), "core": (1, 2)}
BLOCKS = ("vtoi", "dac", "core")


def set_lines(temp, vtoi, dac, core, mirror=1.0):
    """Lines of one temperature's set from {control: A}, {code: A} and {current: (Hz, duty)}."""
    lines = [f"temp {temp:g}"]
    lines += [f"vtoi {vctrl:g} {current:.6e}" for vctrl, current in sorted(vtoi.items())]
    lines += [f"dac {code} {current:.6e}" for code, current in sorted(dac.items())]
    lines += [f"core {mirror * current:.6e} {f:.6e} {duty:.5f}" for current, (f, duty) in sorted(core.items())]
    return lines


def entries(text, source):
    """[(key, values)] of a table's data lines in order, such as ("temp 27 dac 5", [1.86e-06]).

    Block rows are keyed under their set's temperature, and comments are skipped.
    """
    found, temp = [], None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        shape = FIELDS.get(fields[0])
        if shape is None or len(fields) != 1 + sum(shape):
            raise ValueError(f"{source} line {number}: unreadable '{line.strip()}'")
        try:
            values = [float(field) for field in fields[1 + shape[0]:]]
        except ValueError:
            values = []
        if len(values) != shape[1] or not all(math.isfinite(value) for value in values):
            raise ValueError(f"{source} line {number}: unreadable '{line.strip()}'")
        key = " ".join(fields[:1 + shape[0]])
        if fields[0] == "temp":
            try:
                float(fields[1])
            except ValueError:
                raise ValueError(f"{source} line {number}: unreadable '{line.strip()}'") from None
            temp = fields[1]
        elif fields[0] in BLOCKS:
            if temp is None:
                raise ValueError(f"{source} line {number}: block row before the first temp line")
            key = f"temp {temp} {key}"
        found.append((key, values))
    if not found:
        raise ValueError(f"{source}: no data lines")
    return found


def temperatures(found):
    """Temperatures of the sets in a table's entries, in their order, as written."""
    return [key.split()[1] for key, _ in found if key.startswith("temp ") and len(key.split()) == 2]


def part(found, temps, named=True):
    """Entries of the sets at the given temperatures, with the named lines, or with the corner line alone."""
    kept = []
    for key, values in found:
        words = key.split()
        if words[0] == "temp":
            if words[1] in temps:
                kept.append((key, values))
        elif named or words[0] == "corner":
            kept.append((key, values))
    return kept


def column(key, index):
    """Name of the column that a value belongs to: its kind and place, with the terms grouped by what they follow."""
    words = key.split()
    kind = words[2] if words[0] == "temp" else words[0]
    if kind == "term":
        return "term " + key.rsplit("_", 1)[-1]
    if kind in ("at", "mirror", "corner"):
        return key
    return f"{kind} {index}"


def change(built, committed):
    """Largest difference between two tables' values as a share of its column's full scale, and its line's key.

    The full scale is the largest magnitude in the column over both tables and every temperature (the top DAC
    current, the highest core frequency, the largest supply term of its kind), so a value near zero, such as the
    DAC's leakage at code 0, is judged by what it does to the model rather than against itself. The tables must hold
    the same keys in the same order, else ValueError names the first line that differs. The key is None for equal
    tables.
    """
    for index in range(max(len(built), len(committed))):
        built_key = built[index][0] if index < len(built) else "no line"
        committed_key = committed[index][0] if index < len(committed) else "no line"
        if built_key != committed_key:
            raise ValueError(f"data line {index + 1} is '{built_key}' built and '{committed_key}' committed")

    scales = {}
    for key, values in built + committed:
        for index, value in enumerate(values):
            name = column(key, index)
            scales[name] = max(scales.get(name, 0.0), abs(value))

    largest, where = 0.0, None
    for (key, new), (_, old) in zip(built, committed):
        for index, (value, recorded) in enumerate(zip(new, old)):
            scale = scales[column(key, index)]
            difference = abs(value - recorded) / scale if scale > 0 else 0.0
            if difference > largest:
                largest, where = difference, key
    return largest, where


def committed_change(table, committed, named=True):
    """change() of a built table file against the same sets of a committed one, which must exist.

    named=False compares the sets and the corner line alone, for a file of sets without the named lines.
    """
    table, committed = Path(table), Path(committed)
    if not committed.is_file():
        raise ValueError(f"{committed}: no committed table")
    built = entries(table.read_text(), table)
    temps = temperatures(built)
    if not temps:
        raise ValueError(f"{table}: no temp line")
    recorded = entries(committed.read_text(), committed)
    try:
        return change(part(built, temps, named), part(recorded, temps, named))
    except ValueError as error:
        raise ValueError(f"{committed} against {table}: {error}") from None


def merge(base, others, note):
    """Text of the table with the named lines and sets of base and the sets of the others, by temperature.

    A set in the others takes the place of the base's set at that temperature.
    """
    comments, named, sets, replaced = [f"# {note}"], [], {}, set()
    for number, path in enumerate([base] + list(others)):
        text = Path(path).read_text()
        entries(text, path)
        current = None
        for line in text.splitlines():
            fields = line.split()
            if not fields:
                continue
            if fields[0].startswith("#"):
                comments.append(line)
            elif fields[0] == "temp":
                current = float(fields[1])
                if number > 0 and current in replaced:
                    raise ValueError(f"{path}: a second set at {fields[1]} C")
                if number > 0:
                    replaced.add(current)
                sets[current] = [line]
            elif fields[0] in BLOCKS:
                sets[current].append(line)
            elif number == 0:
                named.append(line)
            elif fields[0] != "corner":
                raise ValueError(f"{path}: named line '{line}' outside the base table")
            elif line.split() not in [item.split() for item in named if item.startswith("corner")]:
                raise ValueError(f"{path}: '{line}' is not the base table's corner")
    lines = comments + named
    for temp in sorted(sets):
        lines += sets[temp]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="join a model table's sets")
    parser.add_argument("command", choices=("merge",))
    parser.add_argument("base", help="table with the named lines and the set at the corner's own temperature")
    parser.add_argument("others", nargs="+", help="files of sets at other temperatures")
    parser.add_argument("--note", required=True, help="first comment line of the joined table")
    options = parser.parse_args()
    try:
        sys.stdout.write(merge(options.base, options.others, options.note))
    except (OSError, ValueError) as error:
        print(f"model_table: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
