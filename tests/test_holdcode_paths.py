import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import holdcode  # noqa: E402
import rec_tc_offset  # noqa: E402

PROJECT = Path(__file__).resolve().parents[1]
SOURCES = ["benches/fixture.spice", "cells/klarefcal.spice", "logic/kr_cal_sar_cosim.spice"]


@pytest.fixture
def checkout(tmp_path, monkeypatch):
    """A project root whose path holds capitals, with a stand-in for the logic image."""
    root = tmp_path / "CapsCheck" / "KlaRefCal"
    for name in SOURCES:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(PROJECT / name, root / name)
    image = root / holdcode.LOGIC_IMAGE
    image.parent.mkdir(parents=True)
    image.write_bytes(b"#! vvp\n")
    folder = root / "build" / "signoff" / "klarefcal.sim.tc" / "spec" / "tc" / "Tt"
    folder.mkdir(parents=True)
    monkeypatch.setattr(holdcode, "ROOT", root)
    return root, folder


def decks(folder):
    header, netlist = folder / "header.spice", folder / "cells.spice"
    plant = rec_tc_offset.plant_lines(["@m.xdut.xamp.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto]"], 2.8)
    return {
        "calibrate": holdcode.calibrate_deck(folder, header, netlist, 27),
        "tc sweep": holdcode.sweep_deck(header, netlist, 32, np.arange(-25, 126, 5), "option temp = $point"),
        "line sweep": holdcode.sweep_deck(header, netlist, 32, [1.62, 1.8], "alterparam supply = $point\n  reset",
                                          supply="{supply}"),
        "planted calibrate": rec_tc_offset.calibrate_deck(folder, header, netlist, plant),
    }


def lowered_paths(deck):
    """Paths with a capital in every line but the title, comments and .include lines, which ngspice reads as
    written. That is stricter than ngspice, which keeps the case of wrdata and echo paths too."""
    found = []
    for line in deck.splitlines()[1:]:
        if re.match(r"\s*(\*|\.include\s)", line, re.I):
            continue
        for word in re.split(r"[\s\[\]\"'=,()]+", line):
            if "/" in word and not word.startswith("{") and word != word.lower():
                found.append(word)
    return found


def test_decks_hold_no_path_that_ngspice_would_lower(checkout):
    root, folder = checkout
    for name, deck in decks(folder).items():
        assert lowered_paths(deck) == [], name
        outside = [line for line in deck.splitlines()[1:] if not line.startswith(".include")]
        assert not any(str(root).lower() in line.lower() for line in outside), name


def test_logic_is_run_through_a_lower_case_link(checkout):
    root, folder = checkout
    deck = decks(folder)["calibrate"]
    assert re.findall(r'sim_args\s*=\s*\[\s*"([^"]+)"', deck) == [f"./{holdcode.LOGIC_LINK}"]
    link = folder / holdcode.LOGIC_LINK
    assert link.name == link.name.lower()
    assert link.is_symlink()
    assert link.resolve() == (root / holdcode.LOGIC_IMAGE).resolve()


def test_the_check_sees_a_path_with_capitals():
    deck = '* title\n.model kr_cal_logic d_cosim simulation="ivlng" sim_args=["/tmp/CapsCheck/x.vvp"]\n'
    assert lowered_paths(deck) == ["/tmp/CapsCheck/x.vvp"]
    assert lowered_paths("* title\n.include /tmp/CapsCheck/cells.spice\n") == []


def test_a_missing_image_fails(checkout):
    root, folder = checkout
    (root / holdcode.LOGIC_IMAGE).unlink()
    with pytest.raises(RuntimeError, match="make logic"):
        holdcode.calibrate_deck(folder, folder / "header.spice", folder / "cells.spice", 27)


def test_a_moved_image_path_fails(checkout):
    root, folder = checkout
    model = root / "logic" / "kr_cal_sar_cosim.spice"
    model.write_text(model.read_text().replace("build/logic/", "build/rtl/"))
    with pytest.raises(RuntimeError, match="d_cosim"):
        holdcode.calibrate_deck(folder, folder / "header.spice", folder / "cells.spice", 27)
