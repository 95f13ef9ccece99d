import pytest

from ringclock import ngspice


def test_locked_corners():
    corners = ngspice.load_corners()
    assert sorted(corners) == ["ff_cold", "ss_cold", "ss_hot", "tt"]
    assert corners["ss_cold"] == {"process": "ss", "res": "wcs", "cap": "wcs", "hbt": "wcs", "vdd": 1.08, "vdd33": 3.0,
                                  "temp": -40.0}
    assert corners["ff_cold"]["vdd"] == 1.32 and corners["ff_cold"]["vdd33"] == 3.6
    assert corners["tt"]["res"] == "typ" and corners["tt"]["hbt"] == "typ" and corners["tt"]["temp"] == 27.0


def test_missing_file_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no corners"):
        ngspice.load_corners(tmp_path / "absent.toml")


@pytest.mark.parametrize("text", [
    'kind = "models"\n',
    '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n',
    '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = "high"\ntemp = 27\nparams = { vdd33 = 3.3 }\n',
    '[[corner]\nname = "tt"\n',
], ids=["no_corners", "no_vdd33", "garbled_vdd", "garbled_file"])
def test_incomplete_corners_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(ngspice.SimulationError):
        ngspice.load_corners(path)
