import argparse
import csv
from pathlib import Path

import numpy as np

from ringclock import ngspice
from tables import junction, parallel

TEMPS = (-40, 27, 125)
WIDTH_UM = 1.0
STEP = 0.005

DEVICES = {
    "sg13_lv_nmos": {"pmos": False, "supply": 1.2, "vds": 0.6, "lengths": (0.13, 0.5, 1.0), "processes": ("tt",)},
    "sg13_lv_pmos": {"pmos": True, "supply": 1.2, "vds": 0.6, "lengths": (0.13, 0.5, 1.0), "processes": ("tt",)},
    "sg13_hv_nmos": {"pmos": False, "supply": 3.3, "vds": 1.0, "lengths": (0.45, 1.0, 2.0, 4.0),
                     "processes": ("tt", "ss", "ff")},
    "sg13_hv_pmos": {"pmos": True, "supply": 3.3, "vds": 1.0, "lengths": (0.45, 1.0, 2.0, 4.0), "processes": ("tt",)},
}

COLUMNS = ["device", "process", "temp", "l_um", "w_um", "vgs", "vds", "id", "id_per_w", "gm_id", "gm_gds", "vth"]


def deck(device, process):
    spec = DEVICES[device]
    supply = spec["supply"]
    lines = [f"* gm/ID sweep of {device} at {process}"] + ngspice.model_lines(process)

    # PMOS sources sit at the supply and vgate sets vsg, so both polarities sweep 0 to supply
    if spec["pmos"]:
        lines += [f"vsupply s 0 {supply}", "vgate s g 0"]
        drain = supply - spec["vds"]
        source = "s"
    else:
        lines += ["vgate g 0 0"]
        drain = spec["vds"]
        source = "0"

    # one instance a length, each with its own drain source
    vectors = []
    for k, length in enumerate(spec["lengths"], 1):
        lines += [f"vd{k} d{k} 0 {drain}",
                  f"x{k} d{k} g {source} {source} {device} w={WIDTH_UM}u l={length}u {junction(WIDTH_UM)}"]
        point = f"@n.x{k}.n{device}"
        vectors += [f"i(vd{k})", f"{point}[gm]", f"{point}[gds]", f"{point}[vth]"]

    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(vectors)]
    for temp in TEMPS:
        lines += [f"option temp={temp}", f"dc vgate 0 {supply} {STEP}", f"wrdata t{temp}.dat " + " ".join(vectors)]
    return "\n".join(lines + [".endc"])


def sweep(job):
    device, process, work = job
    spec = DEVICES[device]
    folder = Path(work) / f"{device}_{process}"
    ngspice.run(deck(device, process), folder, name="sweep")
    rows = []
    for temp in TEMPS:
        data = np.loadtxt(folder / f"t{temp}.dat", skiprows=1, ndmin=2)
        expected = 1 + 4 * len(spec["lengths"])
        if data.shape[1] != expected or data.shape[0] < round(spec["supply"] / STEP):
            raise ngspice.SimulationError(f"{folder}/t{temp}.dat: {data.shape} where {expected} columns were expected")
        vgs = data[:, 0]
        for k, length in enumerate(spec["lengths"]):
            current, gm, gds, vth = (np.abs(data[:, 1 + 4 * k + j]) for j in range(4))
            check_gm(device, process, temp, length, vgs, current, gm)
            for n in range(len(vgs)):
                rows.append([device, process, temp, length, WIDTH_UM, round(vgs[n], 6), spec["vds"],
                             f"{current[n]:.6e}", f"{current[n] / WIDTH_UM:.6e}", f"{gm[n] / current[n]:.5g}",
                             f"{gm[n] / gds[n]:.5g}", f"{vth[n]:.5g}"])
    return rows


def check_gm(device, process, temp, length, vgs, current, gm):
    # the operating-point gm must agree with the slope of the swept current, or the table is wrong
    slope = np.gradient(current, vgs)
    usable = (current > 1e-9) & (vgs > vgs[2]) & (vgs < vgs[-3])
    error = np.abs(slope[usable] / gm[usable] - 1)
    if not usable.any() or error.max() > 0.02:
        worst = error.max() if usable.any() else float("nan")
        raise ngspice.SimulationError(f"{device} {process} {temp} C L={length}u: operating-point gm off by {worst:.1%}")


def ztc(rows):
    """Gate voltage where the drain currents at the three temperatures lie nearest each other."""
    table = {}
    for row in rows:
        table.setdefault((row[1], row[3], row[2]), []).append((row[5], float(row[7])))
    found = []
    for process, length in sorted({(p, l) for p, l, _ in table}):
        vgs = np.array([v for v, _ in table[process, length, 27]])
        current = np.array([[i for _, i in table[process, length, temp]] for temp in TEMPS])
        spread = np.ptp(current, axis=0) / current.mean(axis=0)
        spread[current.min(axis=0) < 1e-9] = np.inf
        n = int(np.argmin(spread))
        if n < 2 or n > len(vgs) - 3 or spread[n] > 0.2:
            raise ngspice.SimulationError(f"sg13_hv_nmos {process} L={length}u: no ZTC point in the sweep")

        # refine between grid points
        fine = np.linspace(vgs[n - 2], vgs[n + 2], 201)
        current = np.array([np.interp(fine, vgs, row) for row in current])
        spread = np.ptp(current, axis=0) / current.mean(axis=0)
        m = int(np.argmin(spread))
        found.append([process, length, WIDTH_UM, f"{fine[m]:.4f}"] + [f"{i:.4e}" for i in current[:, m]]
                     + [f"{current[1, m] / WIDTH_UM:.4e}", f"{spread[m]:.4f}"])
    return found


def write(path, header, rows):
    with open(path, "w", newline="") as handle:
        handle.write("# generated by python3 -m tables.devices\n")
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser(description="gm/ID tables of the SG13G2 MOS devices")
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--work", default="build/tables-work/devices")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    jobs = [(device, process, arguments.work) for device, spec in DEVICES.items() for process in spec["processes"]]
    results = parallel(sweep, jobs)

    for device in DEVICES:
        rows = [row for result in results for row in result if row[0] == device]
        write(out / f"devices_{device}.csv", COLUMNS, rows)
        if device == "sg13_hv_nmos":
            write(out / "ztc_hv_nmos.csv", ["process", "l_um", "w_um", "vgs_ztc"] + [f"id_{t}".replace("-", "m") for t in TEMPS] + ["id_per_w", "spread"],
                  ztc(rows))


if __name__ == "__main__":
    main()
