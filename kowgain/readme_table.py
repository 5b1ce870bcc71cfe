"""The README's table of results: each row's worst corner, from a signoff run's values.csv.

Usage: python3 -m kowgain.readme_table [values.csv] [limits.toml] [project.toml]
Prints a Markdown table: row, limit, the figure at its worst corner and that corner, and the
netlist the figure came from. The worst corner of a row with only a max is the one with the
largest figure, with only a min the smallest; a row bounded both ways (or printed only) shows the
range over every corner and sample. A sigma row takes signoff's sigma at each corner. Rows come
from the locked limits and then the project's own rows; a row with no figure in the run says so.
"""
import csv
import sys
import tomllib
from pathlib import Path


def limit_text(spec: dict, mark_stretch: bool = True) -> str:
    """A row's limit in words, e.g. 'sigma <= 1 mV' or '>= 72 (stretch) dB'."""
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    text = " and ".join(parts) or "printed only"
    if spec.get("statistic"):
        text = f"{spec['statistic']} {text}"
    if mark_stretch and spec.get("stretch"):
        text += " (stretch)"
    return f"{text} {spec.get('unit', '')}".strip()


def corner_of(where: str) -> str:
    """'ff_hot', 'ff_hot sample 3' and 'ff_hot, sigma of 20 samples' all name ff_hot."""
    return where.split(",")[0].split(" ")[0]


def read_values(values: Path) -> dict:
    """row -> list of (corner, value, netlist, note); note names a sigma's sample count."""
    if not values.is_file():
        raise SystemExit(f"readme_table: {values} is missing")
    rows = {}
    with values.open() as f:
        for rec in csv.DictReader(f):
            where = rec["where"]
            note = where.split(", ", 1)[1] if ", sigma of" in where else ""
            rows.setdefault(rec["row"], []).append(
                (corner_of(where), float(rec["value"]), rec["netlist"], note))
    return rows


def worst(spec: dict, recs: list) -> tuple:
    """(figure text, corner text) of the row's worst corner."""
    nums = [v for _, v, _, _ in recs]
    one_sided_max = "max" in spec and "min" not in spec
    one_sided_min = "min" in spec and "max" not in spec
    if one_sided_max or one_sided_min:
        pick = max if one_sided_max else min
        corner, value, _, note = pick(recs, key=lambda r: r[1])
        per = sum(1 for r in recs if r[0] == corner)
        text = f"{value:.4g}"
        if note:
            text += f" ({note})"
        elif per > 1:
            text += f" (worst of {per} samples)"
        return text, corner
    corners = sorted({r[0] for r in recs})
    if len(nums) == 1:
        return f"{nums[0]:.4g}", corners[0]
    return f"{min(nums):.4g} to {max(nums):.4g} ({len(nums)} runs)", ", ".join(corners)


# the view of a row whose bench is no transistor deck (by its figure, else by the figure's bench)
VIEWS = {"logic.reset_unknowns": "RTL in Icarus (reset test)",
         "model": "model (parameters from transistor block runs)",
         "logic": "model (the RTL with the gain stage and comparator models)",
         "flow": "stock OpenROAD flow (routed)"}


def view(spec: dict, netlists: set) -> str:
    """What a row's figure comes from: the model, the flow, or transistors on the netlist that
    signoff names."""
    for key in (spec["figure"], spec["figure"].split(".")[0]):
        if key in VIEWS:
            return VIEWS[key]
    return "transistors, " + ", ".join(sorted(netlists))


def table(values: Path, limits: Path, project: Path = None) -> str:
    specs = tomllib.loads(limits.read_text())["spec"]
    if project is not None and project.is_file():
        specs = specs + tomllib.loads(project.read_text()).get("spec", [])
    rows = read_values(values)
    lines = ["| row | limit | figure at the worst corner | corner | from |",
             "|---|---|---|---|---|"]
    for spec in specs:
        recs = rows.get(spec["name"])
        if not recs:
            lines.append(f"| {spec['name']} | {limit_text(spec)} | no figure in this run | - | - |")
            continue
        text, corner = worst(spec, recs)
        source = view(spec, {n for _, _, n, _ in recs})
        lines.append(f"| {spec['name']} | {limit_text(spec)} | {text} | {corner} | {source} |")
    return "\n".join(lines)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    values = Path(argv[0]) if argv else Path("build/signoff/kowgain/spec/values.csv")
    limits = Path(argv[1]) if len(argv) > 1 else Path("signoff/kowgain.limits.toml")
    project = Path(argv[2]) if len(argv) > 2 else Path("signoff/kowgain.toml")
    print(table(values, limits, project))
    return 0


if __name__ == "__main__":
    sys.exit(main())
