"""gm/ID and stage-delay tables swept in ngspice for the SG13G2 devices of the ring clock."""

from concurrent.futures import ThreadPoolExecutor

WORKERS = 2


def junction(width_um):
    """Drain and source areas of a one-finger device, as the kit computes them before layout."""
    extension = 0.34
    area = f"{width_um * extension:.6g}p"
    perimeter = f"{2 * (width_um + extension):.6g}u"
    return f"ad={area} as={area} pd={perimeter} ps={perimeter}"


def parallel(function, jobs):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(function, jobs))
