"""Frequency at a fixed trim code and 1.5 V control, one short transient a run, for the ends of the trim range."""

import argparse
import os
from pathlib import Path

from ringclock import bench

parser = argparse.ArgumentParser()
parser.add_argument("--code", type=int, required=True)
code = parser.parse_args().code
if not 0 <= code <= 63:
    raise SystemExit(f"trim code {code} is outside 0 to 63")

folder = Path(os.environ.get("SIGNOFF_DIR", f"build/trim/{bench.corner_name()}"))
print(f"code = {code}")
print(f"freq_mhz = {bench.frequency(code, 1.5, folder / f'code{code}') / 1e6:.3f}")
