from pathlib import Path

import numpy as np
import pytest

from ringclock import ngspice
from ringclock.raw import RawFileError, read, read_plots

CASES = Path(__file__).parent / "cases"
TAU = 1e3 * 1e-9


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    ngspice.run((CASES / "raw_rc.sp").read_text(), folder)
    return folder


@pytest.fixture(params=["rc_binary.raw", "rc_ascii.raw"])
def good(request, folder):
    return folder / request.param


def broken(folder, name, data):
    path = folder / name
    path.write_bytes(data)
    return path


def test_plots_in_order(good):
    assert [plot.name for plot in read_plots(good)] == ["Operating Point", "Transient Analysis", "AC Analysis"]


def test_operating_point(good):
    point = read(good, "operating point")
    assert set(point) == {"v(in)", "v(mid)", "v(out)", "i(v1)", "v(xdiv.inner)"}
    assert point["v(mid)"] == pytest.approx([0.75], rel=1e-9)
    assert point["v(xdiv.inner)"] == pytest.approx([0.25], rel=1e-9)
    assert point["i(v1)"] == pytest.approx([-0.25e-3], rel=1e-9)


def test_rc_step(good):
    step = read(good, 1)
    time = step["time"]
    assert time[-1] == pytest.approx(5e-6)
    assert np.all(np.diff(time) > 0)
    np.testing.assert_allclose(step["v(out)"], 1 - np.exp(-time / TAU), atol=1e-4)
    np.testing.assert_allclose(step["v(mid)"], 0.75, rtol=1e-9)
    np.testing.assert_allclose(step["i(v1)"], -(0.25e-3 + (1 - step["v(out)"]) / 1e3), rtol=1e-6)


def test_rc_lowpass(good):
    sweep = read(good, "AC Analysis")
    frequency = sweep["frequency"]
    assert frequency.dtype == float and len(frequency) == 21
    assert sweep["v(out)"].dtype == complex
    np.testing.assert_allclose(sweep["v(out)"], 1 / (1 + 2j * np.pi * frequency * TAU), rtol=1e-9)


def test_binary_and_ascii_agree(folder):
    for binary, ascii in zip(read_plots(folder / "rc_binary.raw"), read_plots(folder / "rc_ascii.raw")):
        assert binary.vectors.keys() == ascii.vectors.keys()
        for name in binary.vectors:
            np.testing.assert_allclose(binary[name], ascii[name], rtol=1e-14, atol=1e-300)


def test_one_plot_must_be_named(good):
    with pytest.raises(RawFileError, match="3 plots"):
        read(good)


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read_plots(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    with pytest.raises(RawFileError, match="empty"):
        read_plots(broken(tmp_path, "empty.raw", b"\n"))


@pytest.mark.parametrize("cut", [1, 8, 100, 1000])
def test_cut_binary_block(folder, cut):
    data = (folder / "rc_binary.raw").read_bytes()
    with pytest.raises(RawFileError, match="truncated"):
        read_plots(broken(folder, f"cut{cut}.raw", data[:-cut]))


def test_cut_ascii_values(folder):
    lines = (folder / "rc_ascii.raw").read_bytes().splitlines(keepends=True)
    with pytest.raises(RawFileError, match="truncated"):
        read_plots(broken(folder, "cut.raw", b"".join(lines[:-30])))


def test_fewer_points_than_header_ascii(folder):
    data = (folder / "rc_ascii.raw").read_bytes()
    points = read(folder / "rc_ascii.raw", 1)["time"].size
    data = data.replace(f"No. Points: {points}\n".encode(), f"No. Points: {points + 1}\n".encode())
    with pytest.raises(RawFileError, match=f"truncated, plot 'Transient Analysis' holds {points} of {points + 1}"):
        read_plots(broken(folder, "short.raw", data))


def test_fewer_points_than_header_binary(folder):
    data = (folder / "rc_binary.raw").read_bytes()
    sweep = read(folder / "rc_binary.raw", 2)["frequency"].size
    start = data.rindex(f"No. Points: {sweep}\n".encode())
    data = data[:start] + f"No. Points: {sweep + 1}\n".encode() + data[start + len(f"No. Points: {sweep}\n"):]
    with pytest.raises(RawFileError, match=f"holds {sweep} of {sweep + 1} points"):
        read_plots(broken(folder, "short.raw", data))


@pytest.mark.parametrize("old, new", [
    (b"No. Variables: 5", b"No. Variables: five"),
    (b"No. Points: 1\n", b"No. Points: -1\n"),
    (b"Flags: real", b"Flags: sideways"),
    (b"\t1\tv(mid)\tvoltage", b"\t7\tv(mid)\tvoltage"),
    (b"\t1\tv(mid)\tvoltage", b"\t1\tv(mid)"),
    (b"Plotname: Operating Point", b"Plotname Operating Point"),
    (b"Title: raw file reader case", b"Tilte: raw file reader case"),
])
def test_garbled_header(folder, old, new):
    for name in ("rc_binary.raw", "rc_ascii.raw"):
        data = (folder / name).read_bytes()
        assert old in data
        with pytest.raises(RawFileError, match="garbled|neither real nor complex"):
            read_plots(broken(folder, "garbled.raw", data.replace(old, new, 1)))


def test_garbled_ascii_value(folder):
    data = (folder / "rc_ascii.raw").read_bytes()
    with pytest.raises(RawFileError, match="unreadable values"):
        read_plots(broken(folder, "garbled.raw", data.replace(b"7.500000000000000e-01", b"7.5OOOOOOOOOOOOOe-01", 1)))
