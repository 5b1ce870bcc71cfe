"""Tests of kowgain.cpu_record: stat parsing, run-folder naming and a real command."""
import subprocess
import sys
from pathlib import Path

import pytest

from kowgain import cpu_record as cr

ROOT = Path(__file__).parent.parent


def test_stat_name_with_spaces_and_parenthesis():
    # fields after the name: state ppid pgrp session tty tpgid flags minflt cminflt majflt
    # cmajflt utime stime
    tick = cr.TICK
    text = f"42 (a b) c)) S 7 1 1 0 -1 0 0 0 0 0 {3 * tick} {tick} 0 0"
    assert cr.read_stat(text) == (7, pytest.approx(4.0))


def test_garbled_stat_fails():
    with pytest.raises(cr.RecordError):
        cr.read_stat("42 no parenthesis S 7")
    with pytest.raises(cr.RecordError):
        cr.read_stat("42 (x) S 7 1")


def test_bench_of_run_folders():
    assert cr.bench_of("/c/build/signoff/kowgain/spec/cal/tt_sample_3") == ("kowgain", "", "cal")
    assert cr.bench_of("/c/build/signoff/gainstage/spec/stab_gs/ff_hot") == ("gainstage", "", "stab_gs")
    f = "/c/build/signoff/kowgain/faults/cs_tenth/run/spec/model/tt"
    assert cr.bench_of(f) == ("kowgain", "cs_tenth", "model")
    assert cr.bench_of("/c/build/layout-venv") == ("", "", "")


def test_summary_sums_by_bench_in_either_order():
    a = {1: ["ngspice", "/r/build/signoff/k/spec/cal/tt", 10.0],
         2: ["ngspice", "/r/build/signoff/k/spec/cal/ff_hot", 30.0],
         3: ["ngspice", "/r/build/signoff/k/spec/noise/tt", 5.0],
         4: ["make", "/r", 1.0]}
    b = dict(reversed(list(a.items())))
    for seen in (a, b):
        by = cr.summarise(seen)
        assert by[("k", "", "cal")] == (40.0, 2)
        assert by[("k", "", "noise")] == (5.0, 1)
        assert by[("", "", "")] == (1.0, 0)


def test_real_command_is_attributed_to_its_run_folder(tmp_path):
    run = tmp_path / "build" / "signoff" / "demo" / "spec" / "burn" / "tt"
    run.mkdir(parents=True)
    burn = "import time\nt = time.process_time()\nwhile time.process_time() - t < 1.5: pass\n"
    out = tmp_path / "cpu"
    res = subprocess.run([sys.executable, "-m", "kowgain.cpu_record", "--out", str(out),
                          "--every", "0.1", "--", "sh", "-c",
                          f"cd {run} && {sys.executable} -c '{burn}'"],
                         cwd=ROOT, capture_output=True, text=True)
    assert res.returncode == 0, res.stderr
    rows = (out / "cpu_by_bench.csv").read_text().splitlines()
    burn_row = next(r for r in rows if r.startswith("demo,,burn,"))
    cpu_min = float(burn_row.split(",")[-1])
    assert 1.2 / 60 <= cpu_min <= 2.0 / 60
    summary = (out / "cpu_summary.txt").read_text()
    total = float(next(l for l in summary.splitlines() if l.startswith("cpu_user_sys_min")).split()[1])
    assert total >= cpu_min


def test_failing_command_keeps_its_exit_code(tmp_path):
    res = subprocess.run([sys.executable, "-m", "kowgain.cpu_record", "--out", str(tmp_path),
                          "--", "sh", "-c", "sleep 0.3; exit 3"], cwd=ROOT, capture_output=True)
    assert res.returncode == 3
