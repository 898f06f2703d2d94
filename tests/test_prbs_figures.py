import shutil
import subprocess
import sys
from pathlib import Path

import pytest

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root / "tools"))
import prbs_figures  # noqa: E402
from biterr import CaptureError  # noqa: E402

cases = root / "tests" / "cases"
timing = ["--start", "100e-9", "--period", "147.5e-9", "--latency", "200e-9"]


def figures(folder):
    done = subprocess.run([sys.executable, root / "tools" / "prbs_figures.py", folder, folder / "pattern.txt", *timing],
                          capture_output=True, text=True)
    if done.returncode:
        raise CaptureError(done.stderr.strip())
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


def test_known_least_voltage_and_step():
    result = figures(cases / "prbs_known")
    assert result["bit_errors"] == 0
    assert result["vdiff_min_mv"] == pytest.approx(31.0, abs=0.1)
    assert result["venv_step_mv"] == pytest.approx(60.0, abs=0.5)
    assert result["vdiff_share_pct"] == pytest.approx(100 * 31.0 / 60.0, abs=0.5)


def test_least_voltage_is_the_smaller_in_either_order():
    assert figures(cases / "prbs_swapped")["vdiff_min_mv"] == pytest.approx(31.0, abs=0.1)


def test_wrong_sign_gives_a_negative_least_voltage(tmp_path):
    folder = tmp_path / "inverted"
    shutil.copytree(cases / "prbs_known", folder)
    rows = [line.split() for line in (folder / "vdiff.txt").read_text().splitlines()]
    (folder / "vdiff.txt").write_text("".join(
        " ".join(word if column % 2 == 0 else f"{-float(word):.6f}" for column, word in enumerate(row)) + "\n" for row in rows))
    assert figures(folder)["vdiff_min_mv"] == pytest.approx(-4.0, abs=0.1)


@pytest.mark.parametrize("damage", ["empty", "garbled", "missing"])
def test_bad_capture_fails(tmp_path, damage):
    folder = tmp_path / damage
    shutil.copytree(cases / "prbs_known", folder)
    target = folder / "vdiff.txt"
    if damage == "empty":
        target.write_text("")
    elif damage == "garbled":
        target.write_text(target.read_text()[:500] + "1e-7 x 2e-7\n")
    else:
        target.unlink()
    with pytest.raises(CaptureError):
        figures(folder)


def test_strobe_edges_are_rising_only():
    samples = [(0.0, 0.0), (1.0, 1.8), (2.0, 1.8), (3.0, 0.0), (4.0, 1.8)]
    assert prbs_figures.rising_edges(samples, 0.9) == pytest.approx([0.5, 3.5])
