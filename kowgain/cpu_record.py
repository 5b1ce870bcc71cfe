"""CPU time of a command and of each signoff bench it runs (the README's CPU table).

    python3 -m kowgain.cpu_record --out build/cpu [--every 0.5] -- bash .ci/run

runs the command and, every `--every` seconds, reads /proc for each of its descendant
processes: its user plus system time and its working folder. A signoff run works in one folder a
run, SPEC/BENCH/CORNER (or CORNER_sample_N) under build/signoff/CONFIG/spec or under a planted
fault's copy, so each process's CPU is summed by configuration, fault and bench. The command's
own total (user plus system of every process it waited for) comes from the kernel at its end and
is exact; what the polls saw is a lower bound of it (a process that ends between two polls loses
at most one interval, and one shorter than an interval may go unseen), and the rest is printed as
'unattributed'. Writes OUT/cpu_processes.csv (one row a process), OUT/cpu_by_bench.csv and
OUT/cpu_summary.txt; exits with the command's exit code (non-zero also when nothing could be
read from /proc).
"""
import argparse
import csv
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

TICK = os.sysconf("SC_CLK_TCK")


class RecordError(Exception):
    """/proc could not be read as expected."""


def read_stat(text: str) -> tuple:
    """(ppid, user + system seconds) from the text of /proc/PID/stat.

    The command name (field 2) is in parentheses and may hold spaces or ')': the fields are
    counted from the last ')'."""
    cut = text.rfind(")")
    if cut < 0:
        raise RecordError(f"garbled stat line {text[:80]!r}")
    rest = text[cut + 1:].split()
    if len(rest) < 13:
        raise RecordError(f"garbled stat line {text[:80]!r}")
    # after the name: state(3) ppid(4) ... utime(14) stime(15)
    ppid = int(rest[1])
    return ppid, (int(rest[11]) + int(rest[12])) / TICK


def bench_of(cwd: str) -> tuple:
    """(configuration, fault, bench) of a signoff run folder, from its path.

    .../build/signoff/CONFIG/spec/BENCH/CORNER -> (CONFIG, '', BENCH); a planted fault's copy
    runs in .../build/signoff/CONFIG/faults/FAULT/run/spec/BENCH/CORNER. Any other folder -> ('', '', '') (not a bench run)."""
    parts = Path(cwd).parts
    if "spec" not in parts:
        return "", "", ""
    k = len(parts) - 1 - parts[::-1].index("spec")
    if k + 1 >= len(parts) or k < 1:
        return "", "", ""
    bench = parts[k + 1]
    config = parts[k - 1]
    fault = ""
    if "faults" in parts[:k]:
        # a planted fault's runs: .../build/signoff/CONFIG/faults/FAULT/run/spec/BENCH/CORNER
        j = len(parts[:k]) - 1 - parts[:k][::-1].index("faults")
        if j + 1 < k and j >= 1:
            fault, config = parts[j + 1], parts[j - 1]
    return config, fault, bench


def descendants(root: int, table: dict) -> set:
    """Every pid below root in a {pid: ppid} table."""
    kids = {}
    for pid, ppid in table.items():
        kids.setdefault(ppid, []).append(pid)
    out, todo = set(), [root]
    while todo:
        for k in kids.get(todo.pop(), []):
            if k not in out:
                out.add(k)
                todo.append(k)
    return out


def poll(root: int, seen: dict) -> int:
    """One look at /proc: update seen[pid] = [name, cwd, cpu_s] for root's descendants.
    Returns how many processes were read."""
    table, stats = {}, {}
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        try:
            text = Path(f"/proc/{entry}/stat").read_text()
        except OSError:
            continue
        ppid, cpu = read_stat(text)
        table[int(entry)] = ppid
        stats[int(entry)] = (text[text.find("(") + 1:text.rfind(")")], cpu)
    n = 0
    for pid in descendants(root, table):
        try:
            cwd = os.readlink(f"/proc/{pid}/cwd")
        except OSError:
            continue
        name, cpu = stats[pid]
        rec = seen.setdefault(pid, [name, cwd, 0.0])
        rec[0], rec[1], rec[2] = name, cwd, max(rec[2], cpu)
        n += 1
    return n


def summarise(seen: dict) -> dict:
    """CPU seconds by (config, fault, bench); '' bench for processes outside a bench run."""
    by = {}
    for name, cwd, cpu in seen.values():
        key = bench_of(cwd)
        rec = by.setdefault(key, [0.0, set()])
        rec[0] += cpu
        if key[2]:
            rec[1].add(cwd)
    return {k: (v[0], len(v[1])) for k, v in by.items()}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    ap = argparse.ArgumentParser(prog="python3 -m kowgain.cpu_record", description=__doc__.split("\n")[0])
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--every", type=float, default=0.5)
    ap.add_argument("command", nargs=argparse.REMAINDER)
    args = ap.parse_args(argv)
    cmd = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not cmd:
        print("cpu_record: no command", file=sys.stderr)
        return 2
    args.out.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.time()
    child = subprocess.Popen(cmd)
    seen, reads = {}, 0
    try:
        while child.poll() is None:
            reads += poll(child.pid, seen)
            time.sleep(args.every)
    except RecordError as err:
        print(f"cpu_record: {err}", file=sys.stderr)
        child.wait()
        return 1
    wall = time.time() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    with open(args.out / "cpu_processes.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["pid", "name", "cwd", "cpu_s"])
        for pid, (name, cwd, cpu) in sorted(seen.items()):
            w.writerow([pid, name, cwd, f"{cpu:.2f}"])
    by = summarise(seen)
    attributed = sum(v[0] for v in by.values())
    with open(args.out / "cpu_by_bench.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["config", "fault", "bench", "runs", "cpu_min"])
        for (config, fault, bench), (cpu, runs) in sorted(by.items()):
            w.writerow([config, fault, bench or "(outside a bench run)", runs, f"{cpu / 60:.2f}"])
    lines = [f"command: {' '.join(cmd)}", f"exit: {child.returncode}",
             f"wall_s: {wall:.0f}", f"cpu_user_sys_min: {total / 60:.2f}",
             f"attributed_min: {attributed / 60:.2f}",
             f"unattributed_min: {(total - attributed) / 60:.2f}"]
    (args.out / "cpu_summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if reads == 0:
        print("cpu_record: no process of the command was read from /proc", file=sys.stderr)
        return child.returncode or 1
    return child.returncode


if __name__ == "__main__":
    sys.exit(main())
