import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "estimator_faults"

# each planted bug and a known answer that it must fail
PLANTED = {
    "swapped_order": "test_sawtooth_matches_its_covariance_bin_by_bin",
    "halved_variance": "test_white_noise_is_an_impulse_of_its_variance",
}


def copy_of_the_estimator(folder):
    shutil.copytree(ROOT / "estimator", folder / "estimator", ignore=shutil.ignore_patterns("__pycache__"))
    (folder / "tests" / "cases").mkdir(parents=True)
    shutil.copy(ROOT / "tests" / "test_estimator.py", folder / "tests")
    for case in (ROOT / "tests" / "cases").glob("estimator_*"):
        shutil.copy(case, folder / "tests" / "cases")


def known_answers(folder):
    # the copy must import its own estimator package, never the tree's
    environment = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    environment["PYTHONDONTWRITEBYTECODE"] = "1"
    return subprocess.run(
        [sys.executable, "-m", "pytest", "-q", "-rf", "-p", "no:cacheprovider", "tests/test_estimator.py"],
        cwd=folder, env=environment, capture_output=True, text=True, timeout=600)


def test_unpatched_copy_passes(tmp_path):
    copy_of_the_estimator(tmp_path)
    result = known_answers(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert " passed" in result.stdout and "failed" not in result.stdout


@pytest.mark.parametrize("name", sorted(PLANTED))
def test_planted_bug_fails_the_known_answers(tmp_path, name):
    patch = FAULTS / f"{name}.patch"
    assert patch.read_text().startswith("Deliberate test bug:")
    copy_of_the_estimator(tmp_path)
    applied = subprocess.run(["patch", "-p1", "--batch", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    result = known_answers(tmp_path)
    assert result.returncode == 1, result.stdout + result.stderr
    assert f"FAILED tests/test_estimator.py::{PLANTED[name]}" in result.stdout
