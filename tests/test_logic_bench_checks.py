import pathlib
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
PATCHES = ROOT / "tests/bench_checks"

# each slip, and the cases of the logic bench that must miss on it
SLIPS = {
    "restart_ignored.patch": {"restart_from_mission", "restart_into_calibration_failure", "restart_in_eye_search"},
    "timeout_causes_swapped.patch": {"calibration_timeout", "eye_timeout"},
    "err_one_bit_late.patch": {"normal_bringup"},
    "lengths_read_live.patch": {"signal_window_short_at_20", "signal_window_short_at_40", "sweep_words_shorter",
                                "sweep_words_longer"},
    "clear_in_control.patch": {"counts_cleared_in_mission"},
    "eye_search_kept.patch": {"restart_in_eye_search"},
}


def patched_bench(patch, folder):
    for part in ("rtl", "tb", "model"):
        shutil.copytree(ROOT / part, folder / part)
    shutil.copytree(ROOT / "tests/cases/model", folder / "tests/cases/model")
    applied = subprocess.run(["git", "apply", "-p1", str(PATCHES / patch)], cwd=folder, capture_output=True, text=True)
    if applied.returncode != 0:
        return None, applied.stderr
    ran = subprocess.run(["bash", "tb/logic_bench.sh"], cwd=folder, capture_output=True, text=True)
    return ran, ran.stdout + ran.stderr


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folders = {patch: tmp_path_factory.mktemp(patch.split(".")[0]) for patch in SLIPS}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {patch: pool.submit(patched_bench, patch, folder) for patch, folder in folders.items()}
        return {patch: future.result() for patch, future in futures.items()}


def test_every_slip_has_a_patch():
    assert sorted(p.name for p in PATCHES.glob("*.patch")) == sorted(SLIPS)
    for patch in SLIPS:
        assert (PATCHES / patch).read_text().startswith("Deliberate test bug:")


@pytest.mark.parametrize("patch", sorted(SLIPS))
def test_slip_fails_its_cases(runs, patch):
    ran, output = runs[patch]
    assert ran is not None, f"{patch} does not apply: {output}"
    assert ran.returncode == 0, output
    failures = re.search(r"^failures = (\d+)$", output, re.M)
    cases = re.search(r"^cases = (\d+)$", output, re.M)
    assert failures and cases, output
    missed = set(re.findall(r"^case (\w+): MISS", output, re.M))
    assert int(failures.group(1)) == len(missed) > 0
    assert SLIPS[patch] <= missed, f"{patch}: missed {sorted(missed)}"
