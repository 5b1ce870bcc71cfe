"""The README's table of results at the typical corner, from a signoff run's values.csv.

Usage: python3 -m kowgain.readme_table [build/signoff/kowgain/spec/values.csv] [limits.toml]
Prints a Markdown table: row, limit, figure at tt (every sample's range where the row takes
mismatch samples; signoff's sigma for a sigma row), and the netlist the figure came from.
Rows with no figure at tt say so.
"""
import csv
import sys
import tomllib
from pathlib import Path


def limit_text(spec: dict) -> str:
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    text = " and ".join(parts) or "printed only"
    if spec.get("statistic"):
        text = f"{spec['statistic']} {text}"
    if spec.get("stretch"):
        text += " (stretch)"
    return f"{text} {spec.get('unit', '')}".strip()


def table(values: Path, limits: Path) -> str:
    if not values.is_file():
        raise SystemExit(f"readme_table: {values} is missing")
    specs = tomllib.loads(limits.read_text())["spec"]
    at_tt = {}
    with values.open() as f:
        for rec in csv.DictReader(f):
            where = rec["where"]
            if where.startswith("tt, sigma of"):   # a sigma row: signoff gives the statistic
                at_tt[rec["row"]] = [(float(rec["value"]), rec["netlist"], where[4:])]
            elif where == "tt" or where.startswith("tt sample"):
                at_tt.setdefault(rec["row"], []).append((float(rec["value"]), rec["netlist"], ""))
    lines = ["| row | limit | figure at tt | from |", "|---|---|---|---|"]
    for spec in specs:
        vals = at_tt.get(spec["name"])
        if not vals:
            lines.append(f"| {spec['name']} | {limit_text(spec)} | no figure at tt in this run | - |")
            continue
        nums = sorted(v for v, _, _ in vals)
        if vals[0][2]:
            shown = f"{nums[0]:.4g} ({vals[0][2]})"
        elif len(nums) == 1:
            shown = f"{nums[0]:.4g}"
        else:
            shown = f"{nums[0]:.4g} to {nums[-1]:.4g} ({len(nums)} samples)"
        source = sorted({n for _, n, _ in vals})
        lines.append(f"| {spec['name']} | {limit_text(spec)} | {shown} | {', '.join(source)} |")
    return "\n".join(lines)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    values = Path(argv[0]) if argv else Path("build/signoff/kowgain/spec/values.csv")
    limits = Path(argv[1]) if len(argv) > 1 else Path("signoff/kowgain.limits.toml")
    print(table(values, limits))
    return 0


if __name__ == "__main__":
    sys.exit(main())
