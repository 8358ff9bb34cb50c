import pytest

from scripts import corner_grid

CONFIG = """kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[library]
cells = ["kr_amp"]

[[bench]]
name = "gain"
deck = "benches/amp_gain.sp"

[[spec]]
name = "gain"
figure = "gain.gain_db"
min = 80
corners = ["tt"]
reason = "the deck has no supply"

[[fault]]
patch = "tests/faults/x.patch"
fails = "lvs"
"""


def test_grid_replaces_corners_keeps_rows_and_drops_faults():
    text = corner_grid.grid_config(CONFIG)
    assert text.count("[[corner]]") == len(corner_grid.GRID) == 15
    assert "[[fault]]" not in text
    assert '[[spec]]\nname = "gain"' in text and 'reason = "the deck has no supply"' in text
    assert "corners =" not in text
    assert '[[bench]]\nname = "gain"' in text and 'cells = ["kr_amp"]' in text
    assert 'name = "sf_cold_low"\nprocess = "sf"\nvdd = 1.62\ntemp = -25' in text
    assert 'name = "ff_hot_low_highres"\nprocess = "ff"\nvdd = 1.62\ntemp = 125\nres = "high"\ncap = "high"' in text


def test_names_tell_the_ends_apart():
    names = [corner_grid.corner_name(*corner) for corner in corner_grid.GRID]
    assert len(set(names)) == len(names)
    assert corner_grid.corner_name("fs", 125, 1.98, "nom") == "fs_hot_high"
    assert corner_grid.corner_name("fs", -25, 1.62, "low") == "fs_cold_low_lowres"


@pytest.mark.parametrize("text", [CONFIG.replace('[[bench]]\nname = "gain"\ndeck = "benches/amp_gain.sp"\n', ""),
                                  'include = "signoff/x.limits.toml"\n' + CONFIG, ""])
def test_refuses_a_config_without_benches_or_with_an_include(text):
    with pytest.raises(ValueError):
        corner_grid.grid_config(text)
