import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ramp_settle  # noqa: E402

RAMP = 20e-6
RUN = RAMP + 150e-6
TAPS = 0.43


def wave(start=22e-6, tau=3e-6, final=10e-6, glitch=None):
    time = np.linspace(0, RUN, 8501)
    current = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    if glitch is not None:
        current[(time > glitch) & (time < glitch + 1e-6)] *= 1.05
    return time, current


def taps(time, apart=0.5e-3):
    return np.full_like(time, TAPS), np.full_like(time, TAPS + apart)


def write_run(folder, code, time, current, ma, mb, ramp=f"{RAMP:g}"):
    np.savetxt(folder / f"startup_ramp_{code}", np.column_stack([time, current, time, ma, time, mb]))
    (folder / "startup_ramp_end").write_text(ramp + "\n")


def figures(output):
    return [float(line.split("=")[1]) for line in output.splitlines() if line.startswith("ramp_settle_us")]


# SETTLING AFTER THE RAMP
def test_settling_counts_from_the_ramp_end():
    time, current = wave()
    settle, final, _ = ramp_settle.ramp_settle(time, current, *taps(time), RAMP)
    # 1 % of a first-order rise starting 2 us after the ramp's end is reached ln(100) time constants later
    assert settle == pytest.approx(2e-6 + 3e-6 * np.log(100), abs=0.05e-6)
    assert final == pytest.approx(10e-6, rel=1e-4)
    later, _, _ = ramp_settle.ramp_settle(time, current, *taps(time), RAMP / 2)
    assert later - settle == pytest.approx(RAMP / 2, abs=1e-12)


def test_settling_scales_with_the_time_constant():
    slow, _, _ = ramp_settle.ramp_settle(*wave(start=RAMP, tau=4e-6), *taps(wave()[0]), RAMP)
    fast, _, _ = ramp_settle.ramp_settle(*wave(start=RAMP, tau=2e-6), *taps(wave()[0]), RAMP)
    assert slow == pytest.approx(2 * fast, rel=0.02)


def test_settling_waits_for_the_last_entry_into_the_band():
    time, current = wave(glitch=60e-6)
    settle, _, _ = ramp_settle.ramp_settle(time, current, *taps(time), RAMP)
    assert settle == pytest.approx(61e-6 - RAMP, abs=0.05e-6)


def test_settling_inside_the_ramp_is_clipped_to_zero():
    time, current = wave(start=2e-6, tau=1e-6)
    settle, _, _ = ramp_settle.ramp_settle(time, current, *taps(time), RAMP)
    assert settle == 0.0


def test_a_core_out_of_regulation_gives_no_time():
    time, current = wave()
    assert ramp_settle.ramp_settle(time, 0.4 * current, *taps(time), RAMP)[0] is None
    assert ramp_settle.ramp_settle(time, current, *taps(time, apart=30e-3), RAMP)[0] is None


def test_the_ramp_must_end_inside_the_run():
    time, current = wave()
    with pytest.raises(ValueError):
        ramp_settle.ramp_settle(time, current, *taps(time), RUN + 1e-6)


# REPORT
def test_report_of_a_started_and_a_stuck_core(tmp_path, capsys):
    time, current = wave()
    write_run(tmp_path, 0, time, current, *taps(time))
    write_run(tmp_path, 63, time, 0.4 * current, *taps(time, apart=25e-3))
    ramp_settle.main(tmp_path, ["0", "63"])
    values = figures(capsys.readouterr().out)
    assert values[0] == pytest.approx(2 + 3 * np.log(100), abs=0.05)
    assert values[1] == pytest.approx(150.0)


def test_report_needs_every_code_and_the_ramp(tmp_path):
    time, current = wave()
    write_run(tmp_path, 0, time, current, *taps(time))
    with pytest.raises(ValueError):
        ramp_settle.main(tmp_path, ["0", "32"])
    (tmp_path / "startup_ramp_end").unlink()
    with pytest.raises(ValueError):
        ramp_settle.main(tmp_path, ["0"])


@pytest.mark.parametrize("ramp", ["", "2e-05 1e-05", "2x-05", "nan", "-2e-05"])
def test_report_refuses_a_garbled_ramp(tmp_path, ramp):
    time, current = wave()
    write_run(tmp_path, 0, time, current, *taps(time), ramp=ramp)
    with pytest.raises(ValueError):
        ramp_settle.main(tmp_path, ["0"])


def test_report_refuses_a_garbled_wave(tmp_path):
    time, current = wave()
    write_run(tmp_path, 0, time, current, *taps(time))
    lines = (tmp_path / "startup_ramp_0").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "startup_ramp_0").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        ramp_settle.main(tmp_path, ["0"])
    np.savetxt(tmp_path / "startup_ramp_0", np.column_stack([time, current, time, current]))
    with pytest.raises(ValueError):
        ramp_settle.main(tmp_path, ["0"])
