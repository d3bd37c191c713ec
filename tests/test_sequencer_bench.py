# Sequencer bench script tests

import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import sequencer_bench as bench  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "sequencer_bench.py"


def case(name):
    return (CASES / name).read_text()


# bench log

def test_clean_log_has_no_failures():
    failures, lines = bench.parse_bench_log(case("sequencer_bench_clean.log"))
    assert failures == 0
    assert lines == []


def test_log_with_failures_counts_them():
    failures, lines = bench.parse_bench_log(case("sequencer_bench_failures.log"))
    assert failures == 3
    assert lines[0].startswith("FAIL lo flag in every open and settle cycle: cycle 872")
    assert lines[2].startswith("FAIL start in the V_im settle cycles")


def test_missing_failures_line_fails():
    with pytest.raises(bench.BenchError, match="no 'failures = N' line"):
        bench.parse_bench_log(case("sequencer_bench_missing_line.log"))


def test_garbled_failures_line_fails():
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.parse_bench_log(case("sequencer_bench_garbled.log"))


@pytest.mark.parametrize("line", ["failures = -1", "failures=0", "failures = 0.0", "failures = x", "failures ="])
def test_other_garbled_failures_lines_fail(line):
    text = case("sequencer_bench_clean.log").replace("failures = 0\n", line + "\n")
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.parse_bench_log(text)


def test_log_without_end_marker_fails():
    with pytest.raises(bench.BenchError, match="did not finish"):
        bench.parse_bench_log(case("sequencer_bench_unfinished.log"))


def test_count_after_end_marker_is_not_read():
    text = case("sequencer_bench_missing_line.log") + "failures = 0\n"
    with pytest.raises(bench.BenchError, match="no 'failures = N' line"):
        bench.parse_bench_log(text)


def test_repeated_count_fails():
    text = case("sequencer_bench_clean.log").replace("failures = 0\n", "failures = 0\nfailures = 0\n")
    with pytest.raises(bench.BenchError, match="printed 2 times"):
        bench.parse_bench_log(text)


def test_count_that_disagrees_with_failed_checks_fails():
    text = case("sequencer_bench_failures.log").replace("failures = 3\n", "failures = 2\n")
    with pytest.raises(bench.BenchError, match="counts 2 failures but printed 3"):
        bench.parse_bench_log(text)


# reset log

def test_clean_reset_log():
    assert bench.parse_reset_log(case("sequencer_reset_clean.log")) == (0, [])


def test_reset_log_with_unknown_outputs():
    unknown, lines = bench.parse_reset_log(case("sequencer_reset_unknown.log"))
    assert unknown == 2
    assert lines[1] == "unknown output st_pass is z just after reset is released"


def test_reset_log_without_its_line_fails():
    text = case("sequencer_reset_clean.log").replace("unknown_outputs_after_reset = 0\n", "")
    with pytest.raises(bench.BenchError, match="no 'unknown_outputs_after_reset = N' line"):
        bench.parse_reset_log(text)


def test_garbled_reset_line_fails():
    text = case("sequencer_reset_clean.log").replace("after_reset = 0", "after_reset = none")
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.parse_reset_log(text)


def test_reset_log_without_end_marker_fails():
    text = case("sequencer_reset_clean.log").replace("end of sequencer reset test\n", "")
    with pytest.raises(bench.BenchError, match="did not finish"):
        bench.parse_reset_log(text)


def test_reset_log_with_known_outputs_at_time_zero_fails():
    text = case("sequencer_reset_clean.log").replace("before_reset = 6", "before_reset = 0")
    with pytest.raises(bench.BenchError, match="known before reset"):
        bench.parse_reset_log(text)


# whole script with stand-in tools

def write_tool(folder, name, body):
    path = folder / name
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(0o755)


def run_script(tmp_path, tools, signoff_dir=True):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    for name, body in tools.items():
        write_tool(bin_folder, name, body)
    environment = {"PATH": str(bin_folder)}
    if signoff_dir:
        run_folder = tmp_path / "run"
        run_folder.mkdir()
        environment["SIGNOFF_DIR"] = str(run_folder)
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def replay(bench_log, reset_log="sequencer_reset_clean.log"):
    """A vvp stand-in that prints a stored log for each image."""
    return (f'case "$2" in\n'
            f'  */bench.vvp) /bin/cat "{CASES / bench_log}" ;;\n'
            f'  */reset.vvp) /bin/cat "{CASES / reset_log}" ;;\n'
            f'  *) exit 3 ;;\n'
            f'esac')


def test_script_prints_both_figures(tmp_path):
    result = run_script(tmp_path, {"iverilog": "exit 0", "vvp": replay("sequencer_bench_failures.log",
                                                                       "sequencer_reset_unknown.log")})
    assert result.returncode == 0, result.stderr
    figures = [line for line in result.stdout.splitlines() if " = " in line]
    assert figures == ["failures = 3", "unknown_outputs_after_reset = 2"]


def test_script_fails_without_signoff_dir(tmp_path):
    result = run_script(tmp_path, {"iverilog": "exit 0", "vvp": replay("sequencer_bench_clean.log")},
                        signoff_dir=False)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


@pytest.mark.parametrize("missing", ["iverilog", "vvp"])
def test_script_fails_with_a_tool_missing(tmp_path, missing):
    tools = {"iverilog": "exit 0", "vvp": replay("sequencer_bench_clean.log")}
    del tools[missing]
    result = run_script(tmp_path, tools)
    assert result.returncode != 0
    assert f"{missing} is not on PATH" in result.stderr


def test_script_fails_when_compilation_fails(tmp_path):
    result = run_script(tmp_path, {"iverilog": "echo 'syntax error'; exit 1", "vvp": replay("sequencer_bench_clean.log")})
    assert result.returncode != 0
    assert "iverilog exited with 1" in result.stderr
    assert "failures = " not in result.stdout


def test_script_fails_when_the_simulation_does_not_finish(tmp_path):
    result = run_script(tmp_path, {"iverilog": "exit 0", "vvp": replay("sequencer_bench_unfinished.log")})
    assert result.returncode != 0
    assert "did not finish" in result.stderr
    assert "failures = " not in result.stdout


def test_script_fails_when_vvp_fails(tmp_path):
    result = run_script(tmp_path, {"iverilog": "exit 0", "vvp": "echo 'FATAL'; exit 2"})
    assert result.returncode != 0
    assert "vvp exited with 2" in result.stderr


def test_script_fails_when_the_reset_run_prints_another_log(tmp_path):
    result = run_script(tmp_path, {"iverilog": "exit 0", "vvp": replay("sequencer_bench_clean.log",
                                                                       "sequencer_bench_clean.log")})
    assert result.returncode != 0
    assert "no 'end of sequencer reset test' line" in result.stderr
    assert "failures = " not in result.stdout
