"""Running ngspice on the SG13G2 models, one thread a run, one folder a run."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
OSDI = KIT / "libs.tech/ngspice/osdi"
STDCELL = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

class SimulationError(RuntimeError):
    pass


LIMITS = Path(__file__).resolve().parent.parent / "signoff/ringclock.limits.toml"


def load_corners(path=LIMITS):
    """{name: process, res, cap, vdd, vdd33, temp} of every corner in a limits file, the one place that
    signoff and the project's own runs both take supplies and temperatures from."""
    try:
        with open(path, "rb") as handle:
            corners = tomllib.load(handle)["corner"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise SimulationError(f"{path}: no corners ({error})") from None
    found = {}
    for corner in corners:
        try:
            found[corner["name"]] = {"process": corner["process"], "res": corner.get("res", "typ"),
                                     "cap": corner.get("cap", "typ"), "hbt": corner.get("hbt", "typ"),
                                     "vdd": float(corner["vdd"]),
                                     "vdd33": float(corner["params"]["vdd33"]), "temp": float(corner["temp"])}
        except (KeyError, TypeError, ValueError) as error:
            raise SimulationError(f"{path}: corner {corner.get('name')!r} lacks {error}") from None
    return found


CORNERS = load_corners()


def model_lines(process="tt", res="typ", cap="typ", mismatch=False, hbt=None):
    end = "_mismatch" if mismatch else ""
    return [
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}{end}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}{end}",
        f".lib {MODELS}/cornerRES.lib res_{res}{end}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}{end}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt or res}{end}",
    ]


def write_spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, name="run", minutes=30):
    """Run a deck text in its own folder and return the log text. Any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("SIGNOFF_HEADER"):
        write_spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().lower().endswith(".end") else deck + "\n.end\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if not os.environ.get("SIGNOFF_HEADER"):
        environment["SPICE_USERINIT_DIR"] = str(folder)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path}: ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    problems = [line for line in log.split("\n") if re.search(
        r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|Unable to open", line)]
    if done.returncode != 0 or problems:
        raise SimulationError(f"{path}: {problems[0] if problems else f'exit code {done.returncode}'}")
    return log


def values(log):
    """{name: last value} of the 'name = number' lines that print and meas write."""
    found = {}
    for name, number in re.findall(r"(?m)^\s*([A-Za-z_][\w.\[\]@#:]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", log):
        found[name.lower()] = float(number)
    return found
