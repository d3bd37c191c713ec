# Self-test case tests

import pathlib
import re
import shutil
import subprocess

import pytest

CASES = pathlib.Path(__file__).resolve().parent / "cases"
INCLUDE = CASES.parents[1] / "benches/include/selftest_cases.sp"


def run(tmp_path, edit=lambda deck: deck):
    """Run the self-test cases on the stand-in circuit and return (exit code, output)."""
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    deck = (CASES / "selftest_stand_in.sp").read_text().replace("../../benches/include/selftest_cases.sp", str(INCLUDE))
    (tmp_path / "stand_in.sp").write_text(edit(deck))
    done = subprocess.run(["ngspice", "-b", "stand_in.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout


def figures(text, name):
    return [float(value) for value in re.findall(rf"(?m)^{name} = (\S+)", text)]


def test_verdict_of_each_case(tmp_path):
    code, text = run(tmp_path)
    assert code == 0, text[-2000:]
    assert "Error" not in text
    assert figures(text, "case_code") == [16, 23, 9, 16, 16, 31]
    # trimmed passes; shifted and pulled fail; a self-test that never finishes counts as neither
    assert figures(text, "passed") == [1, 0, 0, 0, 0, 0]
    assert figures(text, "failed") == [0, 1, 1, 1, 1, 0]


def test_pull_loads_only_its_output(tmp_path):
    code, text = run(tmp_path)
    assert code == 0, text[-2000:]
    sampled = figures(text, "vi_sampled_v")
    assert sampled[3] == pytest.approx(0.4998 * 10 / 11, abs=2e-4)
    assert sampled[4] == pytest.approx(0.4998, abs=1e-5)


def test_followed_die_figures(tmp_path):
    code, text = run(tmp_path)
    assert code == 0, text[-2000:]
    assert figures(text, "vi_before_v") == [pytest.approx(0.5, abs=1e-5)]
    assert figures(text, "vi_sample_shift_mv") == [pytest.approx(0.2, abs=0.005)]
    assert figures(text, "vi_after_shift_mv") == [pytest.approx(0.1, abs=0.005)]
    assert figures(text, "pad_disturbance_mv") == [pytest.approx(0.05, abs=0.002)] * 6
    assert figures(text, "vth_hi_disturbance_mv") == [pytest.approx(0, abs=1e-6)] * 6


@pytest.mark.parametrize("early, late", [("0.2m", "0.1m"), ("0.1m", "0.2m")])
def test_largest_shift_in_either_order(tmp_path, early, late):
    code, text = run(tmp_path, lambda deck: deck.replace("dip_early=0.2m dip_late=0.1m", f"dip_early={early} dip_late={late}"))
    assert code == 0, text[-2000:]
    assert figures(text, "vi_sample_shift_mv") == [pytest.approx(0.2, abs=0.005)]


@pytest.mark.parametrize("edit", [
    lambda deck: re.sub(r"(?m)^compose case_watch .*\n", "", deck),
    lambda deck: re.sub(r"(?m)^compose case_shift .*\n", "", deck),
    lambda deck: deck.replace("compose case_vi_pull values 1e12 1e12 1e12 10e3", "compose case_vi_pull values 1e12"),
], ids=["missing_watch", "missing_shift", "short_pull"])
def test_bad_case_lists_fail(tmp_path, edit):
    code, text = run(tmp_path, edit)
    assert code != 0
    assert "Error: the case lists are missing or differ in length" in text
    assert not figures(text, "passed")
