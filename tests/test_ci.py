"""The run-time summary of .ci/run (DR-32e): it prints what it finds, names the run folders that
have no run.log, and never changes the exit code that `make test` gave."""

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BEGIN = "# --- run-time summary"
END = "# --- end of the run-time summary ---"


def summary_script(rc: int) -> str:
    text = (ROOT / ".ci" / "run").read_text()
    assert BEGIN in text and END in text, "the summary's markers are gone from .ci/run"
    part = text[text.index(BEGIN):text.index(END)]
    # as in .ci/run: strict mode, then the exit code that make test left
    return f"set -euo pipefail\nrc={rc}\n{part}\nexit $rc\n"


def run_folder(root: Path, name: str, log: bool, seconds: int = 0) -> None:
    d = root / "build" / "signoff" / "raplock" / "spec" / name
    d.mkdir(parents=True)
    (d / "run.sp").write_text("* deck\n")
    os.utime(d / "run.sp", (1000, 1000))
    if log:
        (d / "run.log").write_text("done\n")
        os.utime(d / "run.log", (1000 + seconds, 1000 + seconds))


def run(tmp_path: Path, rc: int) -> subprocess.CompletedProcess:
    return subprocess.run(["bash", "-c", summary_script(rc)], cwd=tmp_path,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("rc", [0, 1])
def test_a_folder_without_log_is_named_and_the_exit_code_kept(tmp_path, rc):
    run_folder(tmp_path, "wake_tt", True, 434)
    run_folder(tmp_path, "lock_tt_s3", True, 120)
    run_folder(tmp_path, "wake_ss_cold", False)      # the last one found: the DR-32e case
    p = run(tmp_path, rc)
    assert p.returncode == rc, p.stderr
    lines = p.stdout.splitlines()
    assert lines[1].startswith("434 ") and lines[1].endswith("spec/wake_tt")
    assert lines[2].startswith("120 ")
    assert "run folders with no run.log (not timed):" in lines
    assert lines[-1].strip().endswith("spec/wake_ss_cold")


def test_only_folders_without_log(tmp_path):
    run_folder(tmp_path, "a", False)
    run_folder(tmp_path, "b", False)
    p = run(tmp_path, 0)
    assert p.returncode == 0, p.stderr
    assert "none: no run folder with a run.log" in p.stdout
    assert p.stdout.count("spec/") == 2


def test_no_build_folder(tmp_path):
    p = run(tmp_path, 0)
    assert p.returncode == 0, p.stderr
    assert "none:" in p.stdout


def test_more_than_five_runs_prints_the_five_longest(tmp_path):
    for k in range(40):
        run_folder(tmp_path, f"r{k:02d}", True, k)
    p = run(tmp_path, 0)
    assert p.returncode == 0, p.stderr
    times = [int(x.split()[0]) for x in p.stdout.splitlines()[1:]]
    assert times == [39, 38, 37, 36, 35]
