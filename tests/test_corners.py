"""Full corner product tests"""

import tomllib

import pytest

from nilnotchkit.blocks import corners


def test_product_adds_every_other_combination():
    found = corners.product()
    # 3 processes x 3 res x 3 cap x 3 temperatures x 3 supplies, less the seven named corners
    assert len(found) == 3 ** 5 - 7
    assert len({entry["name"] for entry in found}) == len(found)
    assert {"process": "ss", "res": "wcs", "cap": "bcs", "temp": -40, "vdd": 1.32,
            "name": "ss_rwcs_cbcs_m40_1v32"} in found


def test_named_corners_are_left_out(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    found = corners.product(limits)
    assert len(found) == 3 ** 5 - 1
    assert not [entry for entry in found if corners._key(entry) == ("tt", "typ", "typ", 27.0, 1.2)]


def test_configuration_includes_the_project_one(tmp_path):
    path, count = corners.write(tmp_path / "corners.toml")
    config = tomllib.loads(path.read_text())
    assert config["include"] == "signoff/notch.toml"
    assert len(config["corner"]) == count == 3 ** 5 - 7
    assert path.read_text().splitlines()[2].startswith("# Written by nilnotchkit.blocks.corners")


@pytest.mark.parametrize("text, error", [(None, FileNotFoundError), ("[[corner]\n", tomllib.TOMLDecodeError),
                                         ('[[corner]]\nname = "x"\n', KeyError)])
def test_missing_or_garbled_limits_fail(tmp_path, text, error):
    limits = tmp_path / "limits.toml"
    if text is not None:
        limits.write_text(text)
    with pytest.raises(error):
        corners.product(limits)
