import shutil
import subprocess
import sys
from pathlib import Path

import pytest

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root / "tools"))
import prbs_figures  # noqa: E402
from wrdata import CaptureError  # noqa: E402

cases = root / "tests" / "cases"
captures = ["data.txt", "data_status.txt", "venv.txt", "strobes.txt", "decisions.txt", "vdiff.txt"]


def figures(folder):
    done = subprocess.run([sys.executable, root / "tools" / "prbs_figures.py", folder, folder / "timing.txt"],
                          capture_output=True, text=True)
    if done.returncode:
        raise CaptureError(done.stderr.strip())
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


def copy(tmp_path, name):
    folder = tmp_path / name
    shutil.copytree(cases / name, folder)
    return folder


def test_known_least_voltage_and_step():
    result = figures(cases / "prbs_known")
    assert result["bit_errors"] == 0
    assert result["vdiff_min_mv"] == pytest.approx(31.0, abs=0.1)
    assert result["venv_step_mv"] == pytest.approx(60.0, abs=0.5)
    assert result["vdiff_share_pct"] == pytest.approx(100 * 31.0 / 60.0, abs=0.5)


def test_least_voltage_is_the_smaller_in_either_order():
    assert figures(cases / "prbs_swapped")["vdiff_min_mv"] == pytest.approx(31.0, abs=0.1)


def test_wrong_sign_gives_a_negative_least_voltage(tmp_path):
    folder = copy(tmp_path, "prbs_known")
    lines = (folder / "vdiff.txt").read_text().splitlines()
    (folder / "vdiff.txt").write_text("".join(
        (line if line.startswith("#") else
         " ".join(word if column % 2 == 0 else f"{-float(word):.6f}" for column, word in enumerate(line.split()))) + "\n"
        for line in lines))
    assert figures(folder)["vdiff_min_mv"] == pytest.approx(-4.0, abs=0.1)


def test_input_is_taken_above_each_channels_idle_level():
    # idle levels -14, -9 and -17 mV, the least transition 31 mV above its channel's idle level,
    # and a 40 mV tail in the bit after each transition that must not count
    result = figures(cases / "prbs_idle")
    assert [result[f"idle_channel{channel}_mv"] for channel in (1, 2, 3)] == pytest.approx([-14.0, -9.0, -17.0], abs=0.05)
    assert result["vdiff_min_mv"] == pytest.approx(31.0, abs=0.1)
    assert result["vdiff_share_pct"] == pytest.approx(100 * 31.0 / 60.0, abs=0.5)
    assert result["bit_errors"] == 0


def test_toggles_go_to_the_channel_that_fired_first():
    # firing channels 1, 3, 1 (read before channel 2's later decision), 3 and 2
    result = figures(cases / "prbs_idle")
    assert [result[f"toggles_channel{channel}"] for channel in (1, 2, 3)] == [2, 1, 2]
    assert result["toggles_unexplained"] == 0
    result = figures(cases / "prbs_known")
    assert [result[f"toggles_channel{channel}"] for channel in (1, 2, 3)] == [0, 5, 0]


def test_toggle_without_a_firing_channel_is_unexplained(tmp_path):
    # decisions stuck high explain no fall; each rise goes to the first channel strobed after the fall before it
    folder = copy(tmp_path, "prbs_idle")
    lines = (folder / "decisions.txt").read_text().splitlines()
    (folder / "decisions.txt").write_text("".join(
        (line if line.startswith("#") else
         " ".join(word if column % 2 == 0 else "1.800000" for column, word in enumerate(line.split()))) + "\n"
        for line in lines))
    result = figures(folder)
    assert result["toggles_unexplained"] == 3
    assert [result[f"toggles_channel{channel}"] for channel in (1, 2, 3)] == [0, 1, 1]


def damage(target, how):
    text = target.read_text()
    rows = text.splitlines(keepends=True)
    if how == "empty":
        target.write_text("")
    elif how == "missing":
        target.unlink()
    elif how == "garbled":
        target.write_text("".join(rows[:5]) + "1e-7 x" + rows[5][6:] + "".join(rows[6:]))
    elif how == "short":
        target.write_text("".join(rows[:5]) + " ".join(rows[5].split()[:-1]) + "\n" + "".join(rows[6:]))
    elif how == "nan":
        words = rows[5].split()
        target.write_text("".join(rows[:5]) + " ".join(words[:-1] + ["nan"]) + "\n" + "".join(rows[6:]))


@pytest.mark.parametrize("how", ["empty", "garbled", "short", "nan", "missing"])
@pytest.mark.parametrize("capture", captures)
def test_bad_capture_fails(tmp_path, capture, how):
    folder = copy(tmp_path, "prbs_idle")
    damage(folder / capture, how)
    with pytest.raises(CaptureError):
        figures(folder)


@pytest.mark.parametrize("how", ["empty", "garbled", "missing"])
@pytest.mark.parametrize("target", ["timing.txt", "pattern.txt"])
def test_bad_timing_or_pattern_fails(tmp_path, target, how):
    folder = copy(tmp_path, "prbs_idle")
    path = folder / target
    if how == "empty":
        path.write_text("")
    elif how == "missing":
        path.unlink()
    else:
        path.write_text(path.read_text().replace("=", ":").replace("0", "o", 1))
    with pytest.raises(CaptureError):
        figures(folder)


def test_strobe_edges_are_rising_only():
    samples = [(0.0, 0.0), (1.0, 1.8), (2.0, 1.8), (3.0, 0.0), (4.0, 1.8)]
    assert prbs_figures.rising_edges(samples, 0.9) == pytest.approx([0.5, 3.5])


@pytest.mark.parametrize("name, message", [("copies_short.txt", "2 times in one and 1 times"), ("copies_late.txt", "toggles at")])
def test_logic_copies_that_disagree_fail(tmp_path, name, message):
    folder = copy(tmp_path, "prbs_known")
    shutil.copy(cases / name, folder / "data_status.txt")
    with pytest.raises(CaptureError, match=message):
        figures(folder)


def test_pattern_without_quiet_strobes_fails():
    with pytest.raises(CaptureError, match="too few for its idle input"):
        figures(cases / "prbs_busy")
