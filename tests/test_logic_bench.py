import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

root = Path(__file__).resolve().parent.parent
cases = root / "tests" / "cases" / "logic"
bench_files = ["logic.sh", "logic_bench.sv", "logic_params.txt"]


def apply_patch(folder, patch):
    """Applies a unified diff to the copy; every context and removed line must match."""
    lines = patch.read_text().splitlines(keepends=True)
    start = next(index for index, line in enumerate(lines) if line.startswith("--- a/"))
    target = folder / lines[start + 1][len("+++ b/"):].strip()
    text = target.read_text().splitlines(keepends=True)
    result, position, index = [], 0, start + 2
    while index < len(lines):
        found = re.match(r"@@ -(\d+)(?:,\d+)? \+\d+(?:,\d+)? @@", lines[index])
        assert found, f"{patch.name}: no hunk header at line {index + 1}"
        first = int(found.group(1)) - 1
        result += text[position:first]
        position = first
        index += 1
        while index < len(lines) and not lines[index].startswith("@@"):
            kind, body = lines[index][0], lines[index][1:]
            if kind in " -":
                assert text[position] == body, f"{patch.name} does not apply at line {position + 1}"
                position += 1
            if kind in " +":
                result.append(body)
            index += 1
    target.write_text("".join(result + text[position:]))


def copy_tree(tmp_path, patch=None, files=bench_files):
    tree = tmp_path / "tree"
    shutil.copytree(root / "rtl", tree / "rtl")
    (tree / "benches").mkdir()
    for name in files:
        shutil.copy(root / "benches" / name, tree / "benches" / name)
    if patch:
        apply_patch(tree, cases / patch)
    return tree


def run_bench(tree):
    folder = tree / "run"
    folder.mkdir()
    done = subprocess.run(["bash", "benches/logic.sh"], cwd=tree, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})
    return done, folder


def figures(done):
    assert done.returncode == 0, done.stderr[-3000:]
    found = re.findall(r"(?m)^(failures|checks) = (\d+)$", done.stdout)
    assert sorted(name for name, _ in found) == ["checks", "failures"], done.stdout
    return {name: int(value) for name, value in found}


def groups(folder):
    text = (folder / "logic.txt").read_text()
    return {name: (int(count), int(missed))
            for name, count, missed in re.findall(r"(?m)^(.+): (\d+) cases, (\d+) misses$", text)}


def test_product_passes_every_check(tmp_path):
    done, folder = run_bench(copy_tree(tmp_path))
    result = figures(done)
    by_group = groups(folder)
    assert result["failures"] == 0, done.stderr[-3000:]
    assert result["checks"] == sum(count for count, _ in by_group.values())

    # 17 calibrations of 3 channels, 16 of them after a reset, 4 x 2500 + 16 x 64 bits
    assert by_group["trim codes"][0] == 51
    assert by_group["codes after reset"][0] == 48
    assert by_group["data held"][0] == 17
    assert by_group["bit errors"][0] == 11024
    assert by_group["threshold sign"][0] > 3 * 11024
    assert by_group["data edges"][0] > 5000
    assert by_group["reset restart"][0] >= 21


@pytest.mark.parametrize("patch, group", [
    ("threshold_sign.patch", "threshold sign"),
    ("data_unheld.patch", "data held"),
    ("trims_swapped.patch", "trim codes"),
])
def test_planted_bug_is_caught(tmp_path, patch, group):
    assert (cases / patch).read_text().startswith("Deliberate test bug")
    done, folder = run_bench(copy_tree(tmp_path, patch))
    assert figures(done)["failures"] > 0
    assert groups(folder)[group][1] > 0


def test_missing_parameter_file_fails(tmp_path):
    done, _ = run_bench(copy_tree(tmp_path, files=["logic.sh", "logic_bench.sv"]))
    assert done.returncode != 0
    assert "failures =" not in done.stdout


def test_parameter_file_without_a_comparator_lsb_fails(tmp_path):
    tree = copy_tree(tmp_path)
    parameters = tree / "benches" / "logic_params.txt"
    text = parameters.read_text()
    assert re.search(r"(?m)^comp2_lsb .*\n", text)
    parameters.write_text(re.sub(r"(?m)^comp2_lsb .*\n", "", text))
    done, _ = run_bench(tree)
    assert done.returncode != 0
    assert "failures =" not in done.stdout
