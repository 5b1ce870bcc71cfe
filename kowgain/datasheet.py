"""The Kowgain datasheet (doc/datasheet.md) and its plots (doc/plots/*.png), from a signoff run.

Usage: python3 -m kowgain.datasheet SPEC_DIR [--out doc] [--model-from DIR]
       [--bench-dir BENCH=DIR] [--limits F] [--project F] [--pending F]

SPEC_DIR is signoff's spec folder (build/signoff/kowgain/spec after `signoff run
signoff/kowgain.toml`): values.csv (row, where, value, unit, netlist: every row at each corner,
mismatch rows per sample), and one run folder per bench and corner, SPEC_DIR/BENCH/CORNER or
SPEC_DIR/BENCH/CORNER_sample_N, holding run.log, post.log and what the bench wrote. The chain
model's curves are in SPEC_DIR/model/CORNER/ (model_transfer.csv, model_dr.csv, model_noise.csv).
The rows and limits come from the locked limits and the project's configuration; signoff/pending
says what is not built yet.

The generator reports and judges nothing: every figure is signoff's (values.csv) or a bench's
printed line, shown at each corner with its worst corner named. A missing or garbled input it
needs is an error (exit 1), never a blank figure. The model's folder may be missing only while
a row of the model stands on signoff/pending: then it is listed as not run.

--model-from DIR takes the model's curves from DIR/CORNER/ instead (a draft before the model
has run): every model curve is then marked as taken from DIR, not from a model run.
--bench-dir BENCH=DIR takes one bench's run folders from DIR (a separate `signoff sim`), named
in the datasheet.
"""
import argparse
import csv
import fnmatch
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from kowgain import measure, readme_table


class DatasheetError(Exception):
    """An input that the datasheet needs is missing or garbled."""


# ---- statistics -------------------------------------------------------------------------------

def _gammainc_lower(a: float, x: float) -> float:
    """Regularised lower incomplete gamma P(a, x): series for x < a + 1, else continued fraction."""
    if x <= 0:
        return 0.0
    lg = math.lgamma(a)
    if x < a + 1:
        term = 1.0 / a
        total = term
        n = 1
        while abs(term) > 1e-15 * abs(total):
            term *= x / (a + n)
            total += term
            n += 1
            if n > 10000:
                raise DatasheetError("incomplete gamma: no convergence")
        return total * math.exp(-x + a * math.log(x) - lg)
    # Lentz's continued fraction for Q(a, x)
    tiny = 1e-300
    b = x + 1 - a
    c = 1 / tiny
    d = 1 / b
    h = d
    for i in range(1, 10000):
        an = -i * (i - a)
        b += 2
        d = an * d + b
        d = tiny if abs(d) < tiny else d
        c = b + an / c
        c = tiny if abs(c) < tiny else c
        d = 1 / d
        delta = d * c
        h *= delta
        if abs(delta - 1) < 1e-15:
            break
    else:
        raise DatasheetError("incomplete gamma: no convergence")
    return 1 - math.exp(-x + a * math.log(x) - lg) * h


def chi2_quantile(p: float, df: int) -> float:
    """The p quantile of the chi-square distribution with df degrees of freedom (bisection)."""
    if not 0 < p < 1 or df < 1:
        raise DatasheetError(f"chi-square quantile: p {p}, df {df}")
    lo, hi = 0.0, max(10.0, 10.0 * df)
    while _gammainc_lower(df / 2, hi / 2) < p:
        hi *= 2
    for _ in range(200):
        mid = (lo + hi) / 2
        if _gammainc_lower(df / 2, mid / 2) < p:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


def sigma_upper_95(sigma: float, n: int) -> float:
    """One-sided 95 % upper confidence bound of a sigma from n samples:
    sigma * sqrt((n - 1) / chi2_{0.05, n-1}), chi2_{0.05} the 5 % quantile."""
    if n < 2:
        raise DatasheetError(f"a sigma from {n} samples has no confidence bound")
    return sigma * math.sqrt((n - 1) / chi2_quantile(0.05, n - 1))


# ---- inputs -------------------------------------------------------------------------------------

VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]
WHERE_RE = re.compile(r"^(?P<corner>[A-Za-z0-9_]+)"
                      r"(?:(?: sample (?P<sample>\d+))|(?:, sigma of (?P<n>\d+) samples))?$")


def parse_where(where: str) -> tuple:
    """'tt' -> ('tt', None, None); 'tt sample 3' -> ('tt', 3, None);
    'tt, sigma of 20 samples' -> ('tt', None, 20). Anything else is garbled."""
    m = WHERE_RE.match(where)
    if not m:
        raise DatasheetError(f"values.csv: garbled where {where!r}")
    sample = int(m["sample"]) if m["sample"] else None
    n = int(m["n"]) if m["n"] else None
    return m["corner"], sample, n


def read_values(path: Path) -> dict:
    """row -> list of dicts (corner, sample, n, value, unit, netlist), in the file's order."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    rows = {}
    with path.open(newline="") as f:
        reader = csv.reader(f)
        header = next(reader, None)
        if header != VALUES_COLUMNS:
            raise DatasheetError(f"{path}: header {header}, expected {VALUES_COLUMNS}")
        for n, rec in enumerate(reader, 2):
            if len(rec) != len(VALUES_COLUMNS):
                raise DatasheetError(f"{path}:{n}: {len(rec)} fields")
            row, where, value, unit, netlist = rec
            corner, sample, count = parse_where(where)
            try:
                v = float(value)
            except ValueError:
                raise DatasheetError(f"{path}:{n}: value {value!r} is not a number") from None
            if not math.isfinite(v):
                raise DatasheetError(f"{path}:{n}: value {value!r} is not finite")
            rows.setdefault(row, []).append(dict(corner=corner, sample=sample, n=count, value=v,
                                                 unit=unit, netlist=netlist))
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def read_config(limits: Path, project: Path) -> tuple:
    """(corners, specs, benches): the locked limits' corners and rows, then the project's rows,
    each spec marked with 'locked'; benches from the project's configuration."""
    for p in (limits, project):
        if not p.is_file():
            raise DatasheetError(f"{p}: missing")
    lim = tomllib.loads(limits.read_text())
    proj = tomllib.loads(project.read_text())
    corners = [c["name"] for c in lim.get("corner", [])]
    if not corners:
        raise DatasheetError(f"{limits}: no corners")
    specs = [dict(s, locked=True) for s in lim.get("spec", [])]
    specs += [dict(s, locked=False) for s in proj.get("spec", [])]
    if not specs:
        raise DatasheetError(f"{limits}: no rows")
    benches = [b["name"] for b in proj.get("bench", [])]
    return corners, specs, benches


def read_pending(path: Path) -> dict:
    """KEY -> reason from signoff/pending ('#' lines are comments)."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    out = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}:{n}: a key with no reason: {text!r}")
        out[parts[0]] = parts[1]
    return out


def pending_reason(pending: dict, config: str, row: str):
    """The reason a row stands on the pending list (NAME:spec:ROW, * allowed), else None."""
    for key, reason in pending.items():
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatch(config, parts[0]) \
                and fnmatch.fnmatch(row, parts[2]):
            return reason
    return None


FIGURE_RE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


def read_figures(path: Path) -> dict:
    """Figures printed as 'name = number' in a bench's run.log or post.log (ngspice's own
    'name   =  value' lines with more spaces are not figures). A figure that does not read as a
    number, or one printed twice with two values, is garbled."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    out = {}
    for n, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        m = FIGURE_RE.match(line)
        if not m:
            continue
        name, text = m.groups()
        try:
            v = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{n}: figure {name} is {text!r}") from None
        if not math.isfinite(v):
            raise DatasheetError(f"{path}:{n}: figure {name} is {text!r}")
        if name in out and out[name] != v:
            raise DatasheetError(f"{path}:{n}: figure {name} printed twice ({out[name]}, {v})")
        out[name] = v
    return out


def need(figs: dict, name: str, where: Path):
    if name not in figs:
        raise DatasheetError(f"{where}: figure {name} missing")
    return figs[name]


def read_csv_table(path: Path, columns: list, text_cols: tuple = ()) -> list:
    """Rows of a CSV with exactly one header line equal to columns; numbers except text_cols."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    with path.open(newline="") as f:
        reader = csv.reader(f)
        header = next(reader, None)
        if header != columns:
            raise DatasheetError(f"{path}: header {header}, expected {columns}")
        out = []
        for n, rec in enumerate(reader, 2):
            if not rec:
                continue
            if len(rec) != len(columns):
                raise DatasheetError(f"{path}:{n}: {len(rec)} fields, expected {len(columns)}")
            row = {}
            for col, text in zip(columns, rec):
                if col in text_cols:
                    row[col] = text.strip()
                    continue
                try:
                    v = float(text)
                except ValueError:
                    raise DatasheetError(f"{path}:{n}: {col} {text!r} is not a number") from None
                if not math.isfinite(v):
                    raise DatasheetError(f"{path}:{n}: {col} {text!r} is not finite")
                row[col] = v
            out.append(row)
    if not out:
        raise DatasheetError(f"{path}: no data")
    return out


def read_model(folder: Path) -> dict:
    """The chain model's curves at one corner: transfer, dr (per gain) and noise (term rows, a
    'total' row required)."""
    transfer = read_csv_table(folder / "model_transfer.csv", ["gain", "dcol_v", "dvout_v"])
    dr = read_csv_table(folder / "model_dr.csv", ["gain", "signal_v", "snr_db"])
    noise = read_csv_table(folder / "model_noise.csv", ["term", "g1_uv", "g5_uv"], ("term",))
    for name, rows in (("model_transfer.csv", transfer), ("model_dr.csv", dr)):
        gains = sorted({r["gain"] for r in rows})
        if gains != [1.0, 5.0]:
            raise DatasheetError(f"{folder / name}: gains {gains}, expected 1 and 5")
    terms = [r["term"] for r in noise]
    if terms.count("total") != 1:
        raise DatasheetError(f"{folder / 'model_noise.csv'}: needs one 'total' row")
    if len(set(terms)) != len(terms):
        raise DatasheetError(f"{folder / 'model_noise.csv'}: a term given twice")
    return {"transfer": transfer, "dr": dr, "noise": noise}


def cells_view(run: Path) -> str:
    """The view a transistor run simulated, from the header of its cells.spice: signoff writes
    '* NAME, extracted by TOOL' above a cell taken from its layout."""
    path = run / "cells.spice"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing (the run's netlist, to tell its view)")
    extracted = []
    for line in path.read_text(errors="replace").splitlines():
        m = re.match(r"^\* (\w+), extracted by (\w+)", line)
        if m:
            extracted.append(m[1])
    if extracted:
        return "extracted " + ", ".join(sorted(set(extracted))) + "; schematic of the rest"
    return "schematic"


# ---- the run ------------------------------------------------------------------------------------

class Run:
    """Where the run's files are: SPEC_DIR, with per-bench overrides."""

    def __init__(self, spec_dir: Path, bench_dirs: dict = None):
        self.spec_dir = spec_dir
        self.bench_dirs = bench_dirs or {}

    def bench_dir(self, bench: str) -> Path:
        return self.bench_dirs.get(bench, self.spec_dir / bench)

    def folder(self, bench: str, corner: str, sample: int = None) -> Path:
        name = corner if sample is None else f"{corner}_sample_{sample}"
        return self.bench_dir(bench) / name

    def samples(self, bench: str, corner: str) -> list:
        """Sample numbers of a bench's run folders at a corner, sorted."""
        base = self.bench_dir(bench)
        out = []
        for p in base.glob(f"{corner}_sample_*"):
            m = re.fullmatch(re.escape(corner) + r"_sample_(\d+)", p.name)
            if m and p.is_dir():
                out.append(int(m[1]))
        return sorted(out)


def git_commit(where: Path) -> str:
    try:
        res = subprocess.run(["git", "-C", str(where), "rev-parse", "--short", "HEAD"],
                             capture_output=True, text=True, timeout=20)
    except (OSError, subprocess.TimeoutExpired):
        return "unknown"
    return res.stdout.strip() if res.returncode == 0 and res.stdout.strip() else "unknown"


def checkout_path(where: Path) -> str:
    """A folder named by its path inside the git checkout that holds it (build/signoff/...),
    not by the machine's folders; a folder in no checkout (a test's copy) is named as given and
    marked so."""
    outside = f"{where} (in no git checkout)"
    try:
        res = subprocess.run(["git", "-C", str(where), "rev-parse", "--show-toplevel"],
                             capture_output=True, text=True, timeout=20)
    except (OSError, subprocess.TimeoutExpired):
        return outside
    top = res.stdout.strip()
    if res.returncode != 0 or not top:
        return outside
    try:
        return Path(where).resolve().relative_to(Path(top).resolve()).as_posix()
    except ValueError:
        return outside


# ---- rows ---------------------------------------------------------------------------------------

def limit_text(spec: dict) -> str:
    """A row's limit in words; the datasheet marks stretch rows in their own column."""
    return readme_table.limit_text(spec, mark_stretch=False)


def badness(spec: dict, value: float) -> float:
    """How near (or past) its limit a value sits, larger is worse: the figure for a lone max,
    minus it for a lone min, the smaller margin to either bound for a row bounded both ways
    (negated), its magnitude for a printed-only row."""
    has_min, has_max = "min" in spec, "max" in spec
    if has_max and not has_min:
        return value
    if has_min and not has_max:
        return -value
    if has_min and has_max:
        return -min(value - spec["min"], spec["max"] - value)
    return abs(value)


def row_corners(spec: dict, corners: list) -> list:
    names = spec.get("corners", corners)
    for c in names:
        if c not in corners:
            raise DatasheetError(f"row {spec['name']}: corner {c} is not a corner of the limits")
    return list(names)


def summarise_row(spec: dict, recs: list, corners: list) -> dict:
    """Per corner: the values (samples or one), sigma's N; and the worst record.
    Every corner of the row must have its figure."""
    per = {}
    for r in recs:
        if r["corner"] not in corners:
            raise DatasheetError(f"values.csv: row {spec['name']} at {r['corner']}, "
                                 f"not one of its corners {corners}")
        per.setdefault(r["corner"], []).append(r)
    for c in corners:
        if c not in per:
            raise DatasheetError(f"values.csv: row {spec['name']} has no figure at {c}")
    sigma = spec.get("statistic") == "sigma"
    for c, rs in per.items():
        if sigma and (len(rs) != 1 or rs[0]["n"] is None):
            raise DatasheetError(f"values.csv: sigma row {spec['name']} at {c} needs one "
                                 "'sigma of N samples' figure")
        if spec.get("samples") and not sigma:
            if any(r["sample"] is None for r in rs):
                raise DatasheetError(f"values.csv: row {spec['name']} at {c}: a figure "
                                     "with no sample number")
            if len(rs) != spec["samples"]:
                raise DatasheetError(f"values.csv: row {spec['name']} at {c}: {len(rs)} "
                                     f"samples, the row takes {spec['samples']}")
        elif not sigma and len(rs) != 1:
            raise DatasheetError(f"values.csv: row {spec['name']} at {c}: {len(rs)} figures")
    worst = max(recs, key=lambda r: badness(spec, r["value"]))
    return {"per": per, "worst": worst}


def fmt(v: float) -> str:
    return f"{v:.4g}"


def fmt_ua(v: float) -> str:
    """A current in uA: three decimals, or three digits for what rounds to nothing."""
    return f"{v:.3f}" if abs(v) >= 0.01 else f"{v:.3g}"


def corner_cell(spec: dict, rs: list) -> str:
    if spec.get("statistic") == "sigma":
        r = rs[0]
        return f"{fmt(r['value'])} (sigma of {r['n']}; 95 % upper {fmt(sigma_upper_95(r['value'], r['n']))})"
    if len(rs) == 1:
        return fmt(rs[0]["value"])
    vals = [r["value"] for r in rs]
    return f"{fmt(min(vals))} to {fmt(max(vals))} ({len(rs)} samples)"


def worst_text(spec: dict, worst: dict) -> str:
    where = worst["corner"]
    if worst["sample"] is not None:
        where += f" sample {worst['sample']}"
    text = f"{fmt(worst['value'])} at {where}"
    if spec.get("statistic") == "sigma":
        text += f" (95 % upper {fmt(sigma_upper_95(worst['value'], worst['n']))})"
    if not ("min" in spec or "max" in spec):
        text += " (largest magnitude; printed only)"
    return text


VIEW_OF_BENCH = {
    "model": "model",
    "logic": "RTL (Icarus)",
    "flow": "logic layout (OpenROAD flow)",
}


def row_view(run: Run, spec: dict, summary: dict) -> tuple:
    """(view, run folders) of a row with figures."""
    bench = spec["figure"].split(".")[0]
    if bench in ("logic", "flow"):
        # command benches with no corners: their folders are named by signoff, not by corner
        subs = sorted(p.name for p in run.bench_dir(bench).glob("*") if p.is_dir())
        if not subs:
            raise DatasheetError(f"{run.bench_dir(bench)}: no run folder of row {spec['name']}")
        return VIEW_OF_BENCH[bench], [f"{bench}/{s}" for s in subs]
    folders = []
    views = set()
    for c, rs in summary["per"].items():
        if spec.get("statistic") == "sigma":
            samples = run.samples(bench, c)
            if len(samples) != rs[0]["n"]:
                raise DatasheetError(f"{run.bench_dir(bench)}: {len(samples)} sample folders at "
                                     f"{c}, values.csv's sigma is of {rs[0]['n']}")
            fl = [run.folder(bench, c, s) for s in samples]
            folders.append(f"{bench}/{c}_sample_1..{len(samples)}")
        elif rs[0]["sample"] is not None:
            fl = [run.folder(bench, c, r["sample"]) for r in rs]
            folders.append(f"{bench}/{c}_sample_1..{len(rs)}")
        else:
            fl = [run.folder(bench, c)]
            folders.append(f"{bench}/{c}")
        for f in fl:
            if not f.is_dir():
                raise DatasheetError(f"{f}: missing run folder of row {spec['name']}")
            views.add(VIEW_OF_BENCH[bench] if bench in VIEW_OF_BENCH else cells_view(f))
    if len(views) != 1:
        raise DatasheetError(f"row {spec['name']}: runs of different views {sorted(views)}")
    return views.pop(), folders


# ---- bench data ---------------------------------------------------------------------------------

NOISE_TERMS = [
    ("pixel", "pixel"), ("colload", "colload"), ("calmux", "calmux"),
    ("gainstage", "gainstage"), ("sfbuf", "sfbuf"), ("bias", "bias"),
    ("clamp", "cds (clamp kT/C)"), ("sample", "cds (sample kT/C)"),
    ("other", "other front end"), ("ctia_ca", "ctia (auto-zero, held on CA)"),
    ("ctia_amp", "ctia (amplifier in transfer)"), ("transfer_other", "other in transfer"),
    ("ctia_co", "ctia (kT on CO and the bus)"),
]


def read_noise(run: Run, corners: list) -> dict:
    """corner -> {'g1': {term: uV}, 'g5': {...}, 'vin_g1', 'vin_g5', 'dr_g1_est_db'}."""
    out = {}
    for c in corners:
        path = run.folder("noise", c) / "post.log"
        figs = read_figures(path)
        d = {}
        for g in ("g1", "g5"):
            d[g] = {t: need(figs, f"term_{g}_{t}_uv", path) for t, _ in NOISE_TERMS}
            known = {f"term_{g}_{t}_uv" for t, _ in NOISE_TERMS}
            extra = [k for k in figs if k.startswith(f"term_{g}_") and k not in known]
            if extra:
                raise DatasheetError(f"{path}: noise terms the datasheet does not name: {extra}")
            d[f"vin_{g}"] = need(figs, f"vin_{g}_uv", path)
        d["dr_g1_est_db"] = need(figs, "dr_g1_est_db", path)
        out[c] = d
    return out


def read_inl(run: Run, corners: list) -> dict:
    """corner -> (dcol list, CDS difference list), sorted by dcol."""
    out = {}
    for c in corners:
        path = run.folder("inl", c) / "inl_points.txt"
        try:
            rows = measure.read_table(path, 3)
        except measure.MeasureError as err:
            raise DatasheetError(str(err)) from None
        if len(rows) < 3:
            raise DatasheetError(f"{path}: {len(rows)} points")
        rows.sort(key=lambda r: r[0])
        out[c] = ([r[0] for r in rows], [measure.cds_difference(r[1], r[2]) for r in rows])
    return out


def inl_deviation_pct(x: list, y: list) -> list:
    """Each point's deviation from the line through the end points, in % of the full scale
    (the curve behind kowgain.measure's endpoint INL, whose figure is its largest magnitude)."""
    full = y[-1] - y[0]
    if full == 0 or x[-1] == x[0]:
        raise DatasheetError("INL: the end points coincide")
    slope = full / (x[-1] - x[0])
    return [100.0 * (yy - (y[0] + slope * (xx - x[0]))) / abs(full) for xx, yy in zip(x, y)]


def read_cal(run: Run, corners: list) -> dict:
    """corner -> list of (sample, trim code, gain5, err_precal_pct), from each sample's run.log."""
    out = {}
    for c in corners:
        samples = run.samples("cal", c)
        if not samples:
            raise DatasheetError(f"{run.bench_dir('cal')}: no sample folders at {c}")
        rows = []
        for s in samples:
            path = run.folder("cal", c, s) / "run.log"
            figs = read_figures(path)
            code = need(figs, "trim_code", path)
            if code != int(code) or not 0 <= code <= 31:
                raise DatasheetError(f"{path}: trim_code {code} is not a 5-bit code")
            if need(figs, "done", path) != 1:
                raise DatasheetError(f"{path}: the calibration did not finish (done != 1)")
            rows.append((s, int(code), need(figs, "gain5", path), need(figs, "err_precal_pct", path)))
        out[c] = rows
    return out


# gain 5: Cin = 1600 u, Cf = 304 u fixed + the trim code k (cells/gainstage.spice)
TRIM_FIXED_U = 304
TRIM_CIN_U = 1600


def trim_gain(code: int) -> float:
    """Gain 5 of the capacitor ratio at a trim code: 1/G = (304 + k)/1600."""
    if not 0 <= code <= 31:
        raise DatasheetError(f"trim code {code} outside 0..31")
    return TRIM_CIN_U / (TRIM_FIXED_U + code)


SUPPLY_BLOCKS = [
    ("pixel", "pixel (bench) and the column load's 10 uA"),
    ("bias", "bias"), ("bias_ref", "bias reference IBIAS (bench, 10 uA and 10 Mohm)"),
    ("gainstage", "gainstage"), ("sfbuf", "sfbuf"), ("cds", "cds (active column)"),
    ("bus_cds", "cds (previous and 14 idle columns)"), ("ctia", "ctia"),
    ("calmux", "calmux"), ("phasemux", "phasemux"), ("cmpin", "cmpin (off)"),
    ("comparator", "comparator (off)"), ("shifters_vdda", "lsup x12, lsdown (VDDA)"),
    ("shifters_vddd", "lsup x12, lsdown (VDDD)"),
]
# the blocks' total against the supply bench's idd_ma, same corner: the two benches place the
# same cells, so they must agree to the transient's accuracy
SUPPLY_AGREE_PCT = 1.0


def read_supply_blocks(run: Run, corners: list) -> dict:
    out = {}
    for c in corners:
        path = run.folder("supply_blocks", c) / "run.log"
        figs = read_figures(path)
        d = {b: need(figs, f"idd_{b}_ua", path) for b, _ in SUPPLY_BLOCKS}
        d["sum"] = need(figs, "idd_blocks_sum_ua", path)
        d["total"] = need(figs, "idd_total_ua", path)
        d["diff"] = need(figs, "idd_sum_minus_total_ua", path)
        # the group built from these blocks (benches/supply_blocks.sp's end)
        for k in ("per_column", "shared", "group"):
            d[k] = need(figs, f"idd_{k}_ua", path)
        out[c] = d
    return out


def read_group_current(run: Run, corners: list) -> dict:
    """The group bench's measured current (benches/startup.sp: idd_group_ma, idd_per_column_ma over
    its second row), at the corners where it ran; none at all is an error."""
    out = {}
    for c in corners:
        path = run.folder("startup", c) / "run.log"
        if not path.parent.is_dir():
            continue
        figs = read_figures(path)
        out[c] = (need(figs, "idd_group_ma", path), need(figs, "idd_per_column_ma", path))
    if not out:
        raise DatasheetError(f"{run.bench_dir('startup')}: no run folder (the group's current)")
    return out


# ---- fixed text ---------------------------------------------------------------------------------

# Ports of the IP's top, the sixteen-column group (cells/kowgain.spice): the shared ones by name,
# each column's by its pattern (k = 1 to 16), described once
PORTS = {
    "IBIAS": ("analog, VDDA", "input: bias reference current, 10 uA into the IP"),
    "VREF": ("analog", "input: 1.2 V reference (CDS clamps, bus amplifier; the calibration divider, "
                       "15 rppd units of about 393 ohm, while CAL_L is high)"),
    "AZ": ("phase, VDDA", "input: every gain stage's auto-zero, high during pixel reset"),
    "G5": ("phase, VDDA", "input: gain select of every column, high = gain 5"),
    "CLAMP": ("phase, VDDA", "input: CDS clamp of every column to VREF"),
    "SAMPLE": ("phase, VDDA", "input: CDS sample of every column; falls 2 us after the signal"),
    "BRST": ("phase, VDDA", "input: bus amplifier hard reset (CO shorted, VOUT and BUS on VREF)"),
    "BAZ": ("phase, VDDA", "input: bus amplifier auto-zero"),
    "VOUT": ("analog, VDDA", "output: bus amplifier, VREF - 0.75 x gain x dV(COL) of the column "
             "in its slot; load 1 pF"),
    "CAL_L": ("logic, VDDD", "input: calibration on (switches calmux, phasemux, divider, comparator)"),
    "AZ_L": ("logic, VDDD", "input: the gain stages' auto-zero in calibration"),
    "G5_L": ("logic, VDDD", "input: the gain select in calibration"),
    "STEP_L": ("logic, VDDD", "input: calibration step (input TAP2 to VSS, reference VSS to TAP10)"),
    "CRST_L": ("logic, VDDD", "input: comparator input reset to VREF"),
    "STROBE_L": ("logic, VDDD", "input: comparator strobe"),
    "SWAP_L": ("logic, VDDD", "input: exchanges the comparator's inputs (second SAR pass)"),
    "VDDD": ("supply", "1.08 to 1.32 V logic supply (level shifters)"),
    "VDDA": ("supply", "3.0 to 3.6 V analog supply"),
    "VSS": ("supply", "ground"),
    "COLk": ("analog, VDDA", "input: column k's pixel column line (its column load sinks 10 uA)"),
    "COLSELk": ("phase, VDDA", "input: puts column k's sample on the bus (its 200 ns slot)"),
    "Ck_T4_L": ("logic, VDDD", "input: column k's trim bit 4 (MSB) from the calibration logic"),
    "Ck_T3_L": ("logic, VDDD", "input: column k's trim bit 3"),
    "Ck_T2_L": ("logic, VDDD", "input: column k's trim bit 2"),
    "Ck_T1_L": ("logic, VDDD", "input: column k's trim bit 1"),
    "Ck_T0_L": ("logic, VDDD", "input: column k's trim bit 0"),
    "Ck_CMP_L": ("logic, VDDD", "output: column k's comparator decision to the calibration logic"),
}
COLUMNS = 16
COLUMN_PORT_RE = re.compile(r"^(COL|COLSEL|C)(\d+)(_T[0-4]_L|_CMP_L)?$")


def port_kind(port: str) -> str:
    """A port's key in PORTS: a column's port by its pattern (COL7 -> COLk), else itself."""
    m = COLUMN_PORT_RE.match(port)
    if not m or (m.group(1) == "C") == (m.group(3) is None):
        return port
    return f"{m.group(1)}k{m.group(3) or ''}"


def port_rows(ports: list) -> list:
    """[port, domain, purpose] rows of the group's ports, a column's kind once (k = 1 to 16).
    Every port must be described, every description used, and each column's kind present for
    every one of the sixteen columns."""
    kinds = [port_kind(p) for p in ports]
    missing = sorted({p for p, k in zip(ports, kinds) if k not in PORTS})
    if missing:
        raise DatasheetError(f"cells/kowgain.spice: ports with no description here: {missing}")
    stale = [k for k in PORTS if k not in kinds]
    if stale:
        raise DatasheetError(f"described ports not on cells/kowgain.spice: {stale}")
    rows, seen = [], set()
    for p, k in zip(ports, kinds):
        if k == p:
            rows.append([p, *PORTS[p]])
            continue
        if k in seen:
            continue
        seen.add(k)
        cols = sorted(int(COLUMN_PORT_RE.match(q).group(2)) for q, kq in zip(ports, kinds) if kq == k)
        if cols != list(range(1, COLUMNS + 1)):
            raise DatasheetError(f"cells/kowgain.spice: {k} is not on columns 1 to {COLUMNS}: {cols}")
        rows.append([f"{k} (k = 1 to {COLUMNS})", *PORTS[k]])
    return rows


def read_ports(path: Path, name: str = "kowgain") -> list:
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    lines = path.read_text().splitlines()
    for k, line in enumerate(lines):
        parts = line.split()
        if len(parts) >= 2 and parts[0].lower() == ".subckt" and parts[1] == name:
            ports = parts[2:]
            for cont in lines[k + 1:]:
                if not cont.startswith("+"):
                    break
                ports += cont[1:].split()
            return ports
    raise DatasheetError(f"{path}: no .subckt {name}")


READOUT_TIMING = """\
| t (us) | event |
|---|---|
| 0 | SELPIX_N low (pixel selected); RSTPIX_N low; AZ, CLAMP, SAMPLE high |
| 2.0 | RSTPIX_N high: the pixel's reset ends |
| 2.2 | AZ low: the gain stage leaves auto-zero, OUT starts at VOS (about 0.5 V) |
| 2.4 | CLAMP low: the reset level is held on the CDS capacitor |
| 3.0 to 4.0 | the signal on COL (0 to 0.8 V at gain 1, 0 to 0.16 V at gain 5) |
| 6.0 | SAMPLE low, 2 us after the signal stops (settle_g5 row: the sample settles to 0.1 % in under 2 us) |
| 6.0 to 6.2 | bus slot of one column, 200 ns: BAZ high for 110 ns with BRST high for its first 100 ns (bus amplifier reset and auto-zero), then COLSEL high from 115 to 195 ns; VOUT = VREF - 0.75 x gain x dV(COL) |
| 6.2, 6.4, ... | the next columns' slots (16 columns on the bus: 3.2 us) |
| 190 ns into a slot (6.39 us for the benches' measured column) | the read instant: VOUT is read 5 ns before COLSEL opens (chain's read_instant_us); the window in which VOUT stays within 0.3 mV of its settled value before COLSEL opens is the row transfer_window (at least 10 ns) and the shortfall at the read instant the row transfer (at most 0.3 mV), both in the table below |

Every phase swings 0 to VDDA, and the benches drive them through 100 ohm with 5 ns edges. This
is the timing the benches run (benches/row.inc); the architecture's first plan had a 50 ns reset
and a 150 ns transfer, changed by the review of the first cut (doc/design_review.rst, C2)."""

CAL_TIMING = """\
The calibration logic (rtl/kowgain_cal.sv, VDDD, clock 2 MHz) runs once after RSTL_N rises:

| phase | clocks | time |
|---|---|---|
| hold: CAL high, gain stage in auto-zero, while the analog blocks start (the startup row's own 10 us limit) | 20 | 10 us |
| first SAR pass: 5 trials (bits 4 to 0) of 6 clocks (AZ; release AZ; release CRST; STEP; one settle clock; strobe) | 30 | 15 us |
| second SAR pass, SWAP high and the decision inverted (cancels the comparator's offset) | 30 | 15 us |
| trim = rounded mean of the two codes; done high, CAL low | 1 | 0.5 us |

About 40.5 us in all; the cal bench releases RSTL_N at 2 us, at the end of the supply ramp,
and the logic is done by 42.1 us. STEP to strobe is 1.0 us, against settle_g5's limit of 2 us
for S (OUT, which the comparator reads, is ahead of S). A trial applies the step TAP2 (0.16 V from the divider on VREF)
through the gain stage's own input capacitor; the comparator checks OUT's step against TAP10
(five times the step, from the same divider) and keeps the trial bit when the gain is above
5.00 (a higher code is more feedback, less gain).

The group (cells/kowgain.spice) shares the calibration's phase pins CAL_L, AZ_L, G5_L, STEP_L,
CRST_L, STROBE_L and SWAP_L; each column k has its own trim bits Ck_T4_L..Ck_T0_L and decision
Ck_CMP_L. The logic trims one column, so the group is calibrated in parallel, all sixteen columns
in the same 40.5 us: sixteen instances of rtl/kowgain_cal.sv on one clock and one RSTL_N,
instance k driving Ck_T4_L..Ck_T0_L from Ck_CMP_L, and instance 1 driving the shared phase pins
(the instances step together, so their phase outputs are the same; the others' stay unconnected).
CAL_L is shared, so the columns cannot be calibrated in turn: every column's calmux, gain stage,
cmpin and comparator take part in every trial, and the divider carries all sixteen. The
cal_group bench runs the group so with one instance of the logic, which drives the shared phases
and every column's trim bits and decides on column 1's comparator (a column's trim sits in its
feedback array and does not change its load on TAP2 or TAP10); its rows gain5_cal_group and
cal_group_tap (signoff/kowgain_group.toml, run outside CI) hold column 1 at each corner with
nominal devices. Over mismatch the group has run outside CI with two or three samples a corner
(their figures: signoff/pending cal_group_samples, listed below); gain5_cal's figures over
mismatch samples come from the cal bench, one column on the divider."""

# What a row's figure holds beyond its `about` (benches/chain.sp, benches/row_drive.inc,
# cells/kowgain_one.spice), printed under the table of `about`s for the rows that the
# configuration has.
ROW_NOTES = (
    (("function_tt", "function"),
     "each is a single full-scale point with the dark level included, not the conversion's "
     "slope. The chain bench (conv_err_pct) reads VREF - VOUT at the read instant (6.39 us) of "
     "one full-scale row at each gain, transferred right after the over-range neighbour of row "
     "memory, divides it by dCOL, the column line's step from its reset level (2.9 us) to its "
     "signal level (5.9 us), and gives the worse of the two gains' "
     "|(VREF - VOUT) / dCOL / (0.75 x gain) - 1| in %. That VREF - VOUT holds the neighbour's "
     "memory too, and a positive dark level (row dark_level) hides part of a shortfall of the "
     "conversion."),
    (("memory",),
     "a neighbour driven to the follower's limit (a fully discharged pixel) leaves more than "
     "0.6 mV on the dark column at gain 1 at ss_hot and at ff_hot (a case run outside the "
     "project's benches; under 0.6 mV at tt): the row bounds the bench's 1.5 V step only."),
)


def row_notes(names) -> list:
    """The notes of ROW_NOTES on the rows in names, as markdown list items."""
    out = []
    for rows, note in ROW_NOTES:
        have = [r for r in rows if r in names]
        if have:
            out.append(f"- {', '.join(have)}: {note}")
    return out


# ---- plots --------------------------------------------------------------------------------------

def _mpl():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "figure.dpi": 100})
    return plt


CORNER_COLOURS = ["tab:blue", "tab:green", "tab:red", "tab:orange", "tab:purple", "tab:brown"]


def save_plot(fig, path: Path, stamp: str) -> None:
    """A 640 x 400 PNG whose footer (and metadata) says what made it; quantised to a palette
    of 64 colours, which keeps a line plot near 30 kB."""
    import io
    import textwrap
    import matplotlib.pyplot as plt
    from PIL import Image
    fig.text(0.005, 0.004, "\n".join(textwrap.wrap(stamp, 165)), fontsize=5, color="0.3",
             ha="left", va="bottom")
    path.parent.mkdir(parents=True, exist_ok=True)
    buf = io.BytesIO()
    fig.savefig(buf, dpi=100, format="png")
    plt.close(fig)
    buf.seek(0)
    img = Image.open(buf).convert("RGB").quantize(colors=64)
    from PIL.PngImagePlugin import PngInfo
    info = PngInfo()
    info.add_text("Software", "kowgain/datasheet.py")
    info.add_text("Comment", stamp)
    img.save(path, optimize=True, pnginfo=info)


# ---- the datasheet --------------------------------------------------------------------------------

def md_table(header: list, rows: list) -> str:
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(c).replace("|", "\\|") for c in r) + " |" for r in rows]
    return "\n".join(out)


def read_verdict(report: Path) -> str:
    """The verdict in a signoff run's report.json."""
    import json
    try:
        return json.loads(report.read_text())["verdict"]
    except (ValueError, KeyError):
        raise DatasheetError(f"{report}: no verdict") from None


def not_run_line(spec: dict, corners: list, label: str, origin: str) -> list:
    """A table line of a row with no figure in the run (on the pending list)."""
    bench = spec["figure"].split(".")[0]
    return [label, origin, limit_text(spec)] + ["not run"] * len(corners) + \
        ["not run (pending)", VIEW_OF_BENCH.get(bench, "-"), "-"]


def measured_row(spec: dict, recs: list, run: Run, corners: list, label: str,
                 config: str = "") -> list:
    """A table line of a row with figures: its limit, each corner's cell, the worst, the view and
    the run folders (named with their configuration when config is given)."""
    cs = row_corners(spec, corners)
    summ = summarise_row(spec, recs, cs)
    view, folders = row_view(run, spec, summ)
    if config:
        folders = [f"{config}: {f}" for f in folders]
    cells = [corner_cell(spec, summ["per"][c]) if c in cs else "-" for c in corners]
    return [label, "locked" if spec["locked"] else "project", limit_text(spec)] + cells + \
        [worst_text(spec, summ["worst"]), view, ", ".join(folders)]


def group_rows(group_dir: Path, group_project: Path, corners: list, pending: dict,
               pending_path: Path) -> tuple:
    """(table lines, not-run rows, run name) of the group configuration's rows
    (signoff/kowgain_group.toml), from its own run's spec folder."""
    if not group_project.is_file():
        raise DatasheetError(f"{group_project}: missing")
    proj = tomllib.loads(group_project.read_text())
    gcorners = [c["name"] for c in proj.get("corner", [])]
    if gcorners != corners:
        raise DatasheetError(f"{group_project}: corners {gcorners}, not the limits' {corners}")
    specs = [dict(s, locked=False) for s in proj.get("spec", [])]
    if not specs:
        raise DatasheetError(f"{group_project}: no rows")
    values = read_values(group_dir / "values.csv")
    unknown = sorted(set(values) - {s["name"] for s in specs})
    if unknown:
        raise DatasheetError(f"{group_dir / 'values.csv'}: rows not in {group_project}: {unknown}")
    run = Run(group_dir)
    config = group_project.stem
    lines, not_run = [], []
    for spec in specs:
        name = spec["name"]
        recs = values.get(name)
        if not recs:
            reason = pending_reason(pending, config, name)
            if reason is None:
                raise DatasheetError(f"row {name} has no figure in {group_dir / 'values.csv'} "
                                     f"and is not on {pending_path}")
            not_run.append((name, reason))
            lines.append(not_run_line(spec, corners, name, "project"))
            continue
        lines.append(measured_row(spec, recs, run, corners, name, config))
    report = group_dir.parent / "report.json"
    kind = "signoff run" if report.is_file() else "signoff sim"
    name = (f"{kind} of {group_project} in {checkout_path(group_dir)} of a checkout of commit "
            f"{git_commit(group_dir)}")
    if report.is_file():
        name += f" (its verdict: SIGNOFF {read_verdict(report)})"
    return lines, not_run, name


def generate(spec_dir: Path, out_dir: Path, root: Path, limits: Path, project: Path,
             pending_path: Path, model_from: Path = None, bench_dirs: dict = None,
             command: str = "", plots: bool = True, group_dir: Path = None,
             group_project: Path = None) -> str:
    run = Run(spec_dir, bench_dirs)
    corners, specs, benches = read_config(limits, project)
    config = project.stem
    pending = read_pending(pending_path)
    values = read_values(spec_dir / "values.csv")
    spec_names = {s["name"] for s in specs}
    unknown = sorted(set(values) - spec_names)
    if unknown:
        raise DatasheetError(f"values.csv: rows not in the configuration: {unknown}")

    head = git_commit(root)
    data_commit = git_commit(spec_dir)
    spec_rel = checkout_path(spec_dir)
    report = spec_dir.parent / "report.json"
    kind = "signoff run" if report.is_file() else "signoff sim"
    run_name = f"{kind} in {spec_rel} of a checkout of commit {data_commit}"
    stamp = f"generated by kowgain/datasheet.py at commit {head} from the {run_name}"
    if model_from:
        stamp += f"; model curves from {model_from} (test input, not a model run)"
    stamp += f"; command: {command}"

    # rows
    row_lines = []
    not_run = []
    model_rows = []
    for spec in specs:
        name = spec["name"]
        recs = values.get(name)
        bench = spec["figure"].split(".")[0]
        if bench == "model":
            model_rows.append(name)
        mark = " (stretch)" if spec.get("stretch") else ""
        origin = "locked" if spec["locked"] else "project"
        if not recs:
            reason = pending_reason(pending, config, name)
            if reason is None and spec.get("stretch"):
                # a stretch row gates nothing and stands on no list: it is not run when the
                # row that shares its figure stands on the pending list
                for other in specs:
                    r = pending_reason(pending, config, other["name"])
                    if other is not spec and other["figure"] == spec["figure"] and r:
                        reason = f"its figure {spec['figure']} is row {other['name']}'s: {r}"
                        break
            if reason is None:
                raise DatasheetError(f"row {name} has no figure in values.csv and is not on "
                                     f"{pending_path}")
            not_run.append((name, reason))
            row_lines.append(not_run_line(spec, corners, f"{name}{mark}", origin))
            continue
        row_lines.append(measured_row(spec, recs, run, corners, f"{name}{mark}"))

    group_run = None
    if group_project is not None:
        if group_dir is None:
            raise DatasheetError(f"the rows of {group_project} need its run's spec folder (--group)")
        glines, gnot_run, group_run = group_rows(group_dir, group_project, corners, pending,
                                                 pending_path)
        row_lines += glines
        not_run += gnot_run

    # model curves
    model_pending = [r for r in model_rows if pending_reason(pending, config, r)]
    model_src = model_from if model_from else run.bench_dir("model")
    models = {}
    if model_src.is_dir():
        for c in corners:
            models[c] = read_model(model_src / c)
    elif model_from:
        raise DatasheetError(f"{model_from}: missing")
    elif not model_pending:
        raise DatasheetError(f"{model_src}: missing, and no model row is on {pending_path}")

    noise = read_noise(run, corners)
    inl = read_inl(run, corners)
    cal_corners = corners
    for s in specs:
        if s["figure"].split(".")[0] == "cal":
            cal_corners = row_corners(s, corners)
            break
    cal = read_cal(run, cal_corners)
    supply_corners = [c for c in corners if run.folder("supply", c).is_dir()]
    if not supply_corners:
        raise DatasheetError(f"{run.bench_dir('supply')}: no run folder")
    blocks = read_supply_blocks(run, supply_corners)
    supply_tot = {c: need(read_figures(run.folder("supply", c) / "run.log"), "idd_ma",
                          run.folder("supply", c) / "run.log") for c in supply_corners}
    for b in benches:
        if b == "model":
            continue
        if not run.bench_dir(b).is_dir():
            raise DatasheetError(f"{run.bench_dir(b)}: the bench {b} has no run folders")

    # ---- text
    md = []
    md.append("<!-- generated by kowgain/datasheet.py: do not edit; regenerate with "
              "`make datasheet SPEC=...` -->")
    md.append("# Kowgain datasheet\n")
    md.append(f"Generated by kowgain/datasheet.py at commit {head}, command `{command}`, from the "
              f"{run_name}. Every figure below is printed by a bench of that run or read from its "
              "values.csv; none is judged here (the verdict is signoff's).")
    if report.is_file():
        md.append(f"\nThe run's verdict (its report.json): SIGNOFF {read_verdict(report)}.")
    if group_run:
        md.append(f"\nThe group's calibration rows ({group_project}) come from the {group_run}.")
    if bench_dirs:
        for b, d in bench_dirs.items():
            md.append(f"\nThe runs of bench {b} come from {d}, from separate `signoff sim` runs "
                      f"(the checkout's HEAD at generation: {git_commit(d)}), not from the run "
                      "above.")
    if model_from:
        md.append(f"\n**Draft.** The chain model's curves (transfer, dynamic-range sweep, noise "
                  f"terms) are taken from {model_from}, the generator's own test input, not from "
                  "a model run: they show that the generator reads them, and say nothing of "
                  "the design.")
    md.append("")
    md.append("## The IP\n")
    md.append(
        "Kowgain is a column readout IP for a machine-vision image sensor on IHP SG13G2, on 3.3 V "
        "sg13_hv devices (VDDA 3.0 to 3.6 V; logic 1.08 to 1.32 V; -20 to 85 C). It reads one "
        "pixel column at a gain of 1 or 5 through an auto-zeroed, switched-MIM in-column gain "
        "stage: the stage's input is auto-zeroed while the pixel resets, so its output starts "
        "at VOS whatever its threshold, and switched MIM feedback sets the gain. A source-follower "
        "buffer drives capacitor-coupled correlated double sampling (a coupling capacitor clamped "
        "to VREF at reset, then sampled), and a charge-dump transimpedance amplifier (CTIA) "
        "transfers each of sixteen columns onto its bus in 200 ns, VOUT = VREF - 0.75 x gain x "
        "dV(COL). At power-up an on-chip SAR calibration trims the gain-5 feedback with a 5-bit "
        "trim to 5.00. The requirements: the specification and the locked limits "
        "(signoff/kowgain.limits.toml).")
    md.append("")
    md.append("## Pins\n")
    ports = read_ports(root / "cells" / "kowgain.spice")
    md.append("Ports of the subcircuit kowgain (cells/kowgain.spice), the sixteen-column group, in "
              "order; each column's ports once, for column k:\n")
    md.append(md_table(["port", "domain", "purpose"], port_rows(ports)))
    md.append("\nThe bench also drives the pixel's RSTPIX_N and SELPIX_N (the pixel stays in the "
              "bench), and the logic's CLK and RSTL_N (VDDD).")
    md.append("\n## Readout timing (one row, gain set before)\n")
    md.append(READOUT_TIMING)
    md.append("\n## Calibration timing\n")
    md.append(CAL_TIMING)

    md.append("\n## Specification at each corner\n")
    md.append(
        "Every row of the locked limits (locked) and the project's own rows (project), at each "
        "corner where the row holds; a row with samples shows its range over the mismatch samples "
        "(fixed seeds) at each corner, a sigma row its sigma with its one-sided 95 % upper "
        "confidence bound, sigma x sqrt((N - 1) / chi2(0.05, N - 1)), chi2(0.05, N - 1) the "
        "chi-square distribution's 5 % quantile (factor "
        f"{sigma_upper_95(1.0, 20):.3f} for 20 samples). The worst corner is the largest figure for "
        "a row with a maximum, the smallest for a minimum, the nearest to a bound for a row bounded "
        "both ways. View: what the run simulated, read from each run's netlist (cells.spice): the "
        "gain stage from its extracted layout (signoff/kowgain.toml's [[cell]] gainstage), every "
        "other block from its schematic with estimated wire loads; signoff's values.csv calls all of "
        "these 'schematic' (kind models). Stretch rows gate nothing. Runs: the row's run folders "
        f"in {spec_rel}.")
    md.append("")
    md.append(md_table(["row", "of", "limit"] + corners + ["worst", "view", "runs"], row_lines))
    md.append("\nWhat each row judges (its `about` in the limits or the project's configuration):\n")
    md.append(md_table(["row", "about"], [[s["name"], s.get("about", "-")] for s in specs]))
    notes = row_notes([s["name"] for s in specs])
    if notes:
        md.append("\nWhat some rows' figures hold beyond their `about`:\n")
        md.extend(notes)

    # noise
    md.append("\n## Noise by block\n")
    md.append(
        "Input-referred (to the column line) noise terms, uV rms, from the noise bench's post "
        "script (kowgain.measure noise: per-device .noise at each sampling phase, grouped by "
        "block, every readout kT/C; photodiode reset noise excluded). An estimate: ngspice has no "
        "periodic noise analysis. View: " + cells_view(run.folder("noise", corners[0])) +
        f". Runs: noise/{{{','.join(corners)}}}.")
    for g, label in (("g1", "gain 1"), ("g5", "gain 5")):
        md.append(f"\n{label}:\n")
        rows = [[lab] + [f"{noise[c][g][t]:.1f}" for c in corners] for t, lab in NOISE_TERMS]
        rows.append([f"**total** (vin_{g}_uv)"] + [f"**{noise[c]['vin_' + g]:.1f}**" for c in corners])
        if g == "g1":
            rows.append(["DR estimate, 0.8 V over the total (dr_g1_est_db, dB)"] +
                        [f"{noise[c]['dr_g1_est_db']:.2f}" for c in corners])
        md.append(md_table(["term"] + corners, rows))
    if models:
        src = f"{model_from} (test input, not a model run)" if model_from else "model/CORNER"
        md.append(f"\nThe chain model's noise terms (model_noise.csv, uV rms, from {src}):\n")
        terms = [r["term"] for r in models[corners[0]]["noise"]]
        rows = []
        for t in terms:
            cells = []
            for c in corners:
                r = {x["term"]: x for x in models[c]["noise"]}.get(t)
                if r is None:
                    raise DatasheetError(f"{model_src / c / 'model_noise.csv'}: no term {t}")
                cells.append(f"{r['g1_uv']:.1f} / {r['g5_uv']:.1f}")
            rows.append([t] + cells)
        md.append(md_table(["term (gain 1 / gain 5)"] + corners, rows))
    md.append("\n![Noise terms by block](plots/noise.png)")

    # supply
    md.append("\n## Supply by block\n")
    md.append(
        "Mean current over one row (1 to 6.4 us), gain 1, mid-scale signal, one active column with "
        "the bus amplifier, in uA, from the supply_blocks bench (benches/supply_blocks.sp: the "
        "supply bench's row with each block on its own supply net through a 0 V bench ammeter). "
        "View: " + cells_view(run.folder("supply_blocks", supply_corners[0])) +
        f". The supply row (supply.idd_ma) is judged at {', '.join(supply_corners)} only.\n")
    rows = [[lab] + [fmt_ua(blocks[c][b]) for c in supply_corners] for b, lab in SUPPLY_BLOCKS]
    rows.append(["**sum of the blocks**"] + [f"**{blocks[c]['sum']:.2f}**" for c in supply_corners])
    rows.append(["supply sources' total in the same run"] + [f"{blocks[c]['total']:.2f}" for c in supply_corners])
    rows.append(["sum minus total (idd_sum_minus_total_ua)"] + [f"{blocks[c]['diff']:.3g}" for c in supply_corners])
    rows.append(["supply bench's idd_ma (the supply row), x 1000"] +
                [f"{1000 * supply_tot[c]:.2f}" for c in supply_corners])
    diffs = {}
    for c in supply_corners:
        d = 100 * (blocks[c]["sum"] / (1000 * supply_tot[c]) - 1)
        diffs[c] = d
    rows.append([f"blocks against the supply bench (%; they agree within {SUPPLY_AGREE_PCT:g} %)"] +
                [f"{diffs[c]:+.3f}" for c in supply_corners])
    md.append(md_table(["block"] + supply_corners, rows))
    off = [c for c in supply_corners if abs(diffs[c]) > SUPPLY_AGREE_PCT]
    if off:
        raise DatasheetError(f"supply by block: the blocks' sum differs from the supply bench's "
                             f"total by more than {SUPPLY_AGREE_PCT} % at {off}: "
                             f"{[round(diffs[c], 3) for c in off]} %")
    grp = read_group_current(run, corners)
    md.append(
        "\nThe group (cells/kowgain.spice: sixteen columns, one bias block, divider and bus "
        "amplifier). Built from the blocks above (supply_blocks: idd_per_column_ua counts each "
        "column's blocks, its pixel's current and its shifters, idd_shared_ua the bias block, its "
        "reference and the bus amplifier; idd_group_ua = shared + 16 x per column), and measured "
        "on the group bench (startup: VDDA plus VDDD over its second row, a dark gain-1 row read "
        "on two columns, idd_group_ma; columns 2 to 15 there lack their shifters and comparator, "
        "which draw nothing at rest), in mA:\n")
    gc = sorted(set(supply_corners) | set(grp), key=corners.index)
    rows = [["per column, built"] + [f"{blocks[c]['per_column'] / 1000:.4f}" if c in blocks else "-" for c in gc],
            ["shared, built"] + [f"{blocks[c]['shared'] / 1000:.4f}" if c in blocks else "-" for c in gc],
            ["**group, built**"] + [f"**{blocks[c]['group'] / 1000:.3f}**" if c in blocks else "-" for c in gc],
            ["group, measured (startup)"] + [f"{grp[c][0]:.3f}" if c in grp else "-" for c in gc],
            ["per column, measured / 16"] + [f"{grp[c][1]:.4f}" if c in grp else "-" for c in gc]]
    md.append(md_table(["group"] + gc, rows))
    sb_other = [c for c in corners if c not in supply_corners and run.folder("supply_blocks", c).is_dir()]
    if sb_other:
        ob = read_supply_blocks(run, sb_other)
        md.append("\nAt the corners where the supply row is not judged (supply_blocks only):\n")
        rows = [[lab] + [fmt_ua(ob[c][b]) for c in sb_other] for b, lab in SUPPLY_BLOCKS]
        rows.append(["**sum of the blocks**"] + [f"**{ob[c]['sum']:.2f}**" for c in sb_other])
        md.append(md_table(["block"] + sb_other, rows))

    # calibration
    md.append("\n## Calibration: range, resolution and codes\n")
    lsb = 100 * (trim_gain(16) / trim_gain(17) - 1)
    md.append(
        f"5-bit trim k = 0..31 (T4 the MSB), from the gain stage's design (cells/gainstage.spice): "
        f"at gain 5 the input is {TRIM_CIN_U} MIM units and the feedback {TRIM_FIXED_U} + k units, "
        f"so 1/G = ({TRIM_FIXED_U} + k)/{TRIM_CIN_U}: G = {trim_gain(0):.3f} at k = 0, "
        f"{trim_gain(16):.3f} at mid-code 16, {trim_gain(31):.3f} at k = 31 "
        f"({100 * (trim_gain(0) / 5 - 1):+.2f} to {100 * (trim_gain(31) / 5 - 1):+.2f} % of 5.00, "
        f"the capacitor ratio alone; the drawn circuit's gain at mid-code differs by its "
        f"gain5_precal error). One code moves the gain by about {lsb:.3f} % near mid-code "
        f"(1/G moves by 1/{TRIM_CIN_U} a code). The codes chosen by the logic over the mismatch "
        f"samples (cal bench, each sample's run.log: trim_code, gain5 after trim, err_precal_pct "
        f"at mid-code):\n")
    rows = []
    for c in cal_corners:
        codes = [r[1] for r in cal[c]]
        g = [r[2] for r in cal[c]]
        e = [r[3] for r in cal[c]]
        hist = ", ".join(f"{k}: {codes.count(k)}" for k in sorted(set(codes)))
        rows.append([c, len(cal[c]), hist, f"{min(g):.4f} to {max(g):.4f}",
                     f"{min(e):+.3f} to {max(e):+.3f}"])
    md.append(md_table(["corner", "samples", "trim codes (code: count)", "gain 5 after trim",
                        "error before trim (%)"], rows))
    md.append("\nEach sample: the code chosen, the gain after trim (gain5) and, in brackets, the "
              "gain at mid-code 16 from the same run, 5 x (1 + err_precal_pct / 100):\n")
    nmax = max(len(cal[c]) for c in cal_corners)
    rows = []
    for k in range(nmax):
        cells = []
        for c in cal_corners:
            if k < len(cal[c]):
                s, code, g, e = cal[c][k]
                cells.append(f"{s}: k {code}, {g:.4f} ({5 * (1 + e / 100):.4f})")
            else:
                cells.append("-")
        rows.append(cells)
    md.append(md_table([f"{c}: sample, code, gain (at 16)" for c in cal_corners], rows))
    md.append(f"\nView: {cells_view(run.folder('cal', cal_corners[0], cal[cal_corners[0]][0][0]))}; "
              "the logic runs in Icarus through ngspice's d_cosim. Runs: "
              f"cal/{{{','.join(cal_corners)}}}_sample_N.")
    md.append("\n![Trim codes and gain after trim](plots/cal.png)")

    md.append("\n## Curves\n")
    md.append("![Transfer at both gains](plots/transfer.png)\n")
    md.append("![INL at gain 1](plots/inl.png)\n")
    md.append("![Dynamic range against corner](plots/dr.png)\n")
    md.append("![The drawn gain stage](gainstage_layout.png)\n")
    md.append("doc/gainstage_layout.png is made by `make layout-png` from build/gds/gainstage.gds, "
              "not by this generator. The other plots are generated by kowgain/datasheet.py with "
              "this file; each names its run in its footer.")
    if not (root / "doc" / "gainstage_layout.png").is_file():
        raise DatasheetError("doc/gainstage_layout.png: missing")

    # not run
    md.append("\n## What was run and what was not\n")
    md.append(f"Run: the benches of signoff/kowgain.toml at the corners {', '.join(corners)} "
              f"({run_name}); mismatch samples where a row takes them.")
    md.append("\nNot run, or not built yet (signoff/pending, with its reasons):\n")
    for name, reason in not_run:
        md.append(f"- row {name}: {reason}")
    if not models:
        md.append("- the chain model's curves (transfer, dynamic-range sweep, noise terms): no "
                  f"model folder in the run; its rows stand on signoff/pending ({', '.join(model_pending)})")
    for key, reason in pending.items():
        if ":" not in key:
            md.append(f"- {key}: {reason}")
    md.append("- Layouts of the blocks other than the gain stage: they are schematics with "
              "estimated wire loads.")
    md.append("- PSRR: no bench.")
    md.append("- Multi-column scanning (a shift-register array): a later mode; the bus carries "
              "the active column, its predecessor and 14 idle columns.")
    md.append("- The crossings of the specification's ranges (sf, fs, passives against "
              "transistors, fast and hot at low supply) ran outside CI, nominal only: doc/crossings.md.")
    md.append(f"- The supply row is judged at {', '.join(supply_corners)} only (the specification "
              "bounds it at typical).")
    if (root / "doc" / "drift.md").is_file():
        md.append("- The gain drift (calibrated at ss_cold, read at ss_hot) runs outside CI "
                  "(`make drift`): doc/drift.md.")
    text = "\n".join(md) + "\n"

    if plots:
        make_plots(out_dir / "plots", corners, inl, noise, cal, cal_corners, models, values,
                   stamp, model_from is not None)
    return text


def make_plots(folder: Path, corners, inl, noise, cal, cal_corners, models, values, stamp,
               model_is_test) -> None:
    plt = _mpl()
    mtag = " (test input, not a model run)" if model_is_test else ""
    colour = dict(zip(corners, CORNER_COLOURS))

    # transfer
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    if models:
        for g, style in ((1.0, "-"), (5.0, "--")):
            for c in corners:
                pts = sorted((r["dcol_v"], r["dvout_v"]) for r in models[c]["transfer"]
                             if r["gain"] == g)
                ax.plot([p[0] for p in pts], [p[1] for p in pts], style, color=colour[c], lw=1,
                        label=f"model, gain {g:g} (each corner)" if c == corners[0] else None)
    for c in corners:
        x, y = inl[c]
        ax.plot(x, y, "o", ms=3, color=colour[c], mfc="none", label=f"transistors, gain 1, {c}")
    ax.set_xlabel("column swing dV(COL) (V)")
    ax.set_ylabel("bus output, reset minus signal (V)")
    ax.set_title("Transfer: model" + mtag + " and transistor points (inl bench)"
                 if models else "Transfer at gain 1: transistor points (inl bench); model not run")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=5.5, ncol=2)
    fig.tight_layout(rect=(0, 0.045, 1, 1))
    save_plot(fig, folder / "transfer.png", stamp)

    # INL
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    for c in corners:
        x, y = inl[c]
        d = inl_deviation_pct(x, y)
        ax.plot(x, d, "o-", ms=3, lw=1, color=colour[c],
                label=f"{c}: {max(abs(v) for v in d):.4f} % FS")
    ax.axhline(0, color="0.5", lw=0.5)
    ax.set_xlabel("column swing dV(COL) (V)")
    ax.set_ylabel("deviation from the end-point line (% FS)")
    ax.set_title("INL at gain 1, transistors (inl bench; limit 0.5 % FS)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=6)
    fig.tight_layout(rect=(0, 0.045, 1, 1))
    save_plot(fig, folder / "inl.png", stamp)

    # noise bars
    fig, axes = plt.subplots(1, 2, figsize=(6.4, 4.0), sharey=True)
    labels = [lab.replace(" (", "\n(") for _, lab in NOISE_TERMS]
    n = len(corners)
    h = 0.8 / n
    for ax, g, title in ((axes[0], "g1", "gain 1"), (axes[1], "g5", "gain 5")):
        for k, c in enumerate(corners):
            ys = [i + (k - (n - 1) / 2) * h for i in range(len(NOISE_TERMS))]
            ax.barh(ys, [noise[c][g][t] for t, _ in NOISE_TERMS], height=h, color=colour[c],
                    label=f"{c} (total {noise[c]['vin_' + g]:.0f})")
        ax.set_title(f"{title}: input-referred noise terms")
        ax.set_xlabel("uV rms (estimate from .noise)")
        ax.grid(axis="x", alpha=0.3)
        ax.legend(fontsize=5.5)
    axes[0].set_yticks(range(len(NOISE_TERMS)))
    axes[0].set_yticklabels(labels, fontsize=5.5)
    axes[0].invert_yaxis()
    fig.tight_layout(rect=(0, 0.045, 1, 1))
    save_plot(fig, folder / "noise.png", stamp)

    # DR
    fig, axes = plt.subplots(1, 2, figsize=(6.4, 4.0))
    ax = axes[0]
    xs = range(len(corners))
    est = [noise[c]["dr_g1_est_db"] for c in corners]
    ax.plot(xs, est, "s", color="tab:blue", label="noise bench dr_g1_est_db")
    mrec = {r["corner"]: r["value"] for r in values.get("dr_g1", [])}
    if mrec:
        ax.plot([i for i, c in enumerate(corners) if c in mrec],
                [mrec[c] for c in corners if c in mrec], "o", color="tab:red",
                label="model dr_g1_db (row dr_g1)")
    ax.axhline(66, color="k", lw=0.8, ls="--", label="limit 66 dB")
    ax.axhline(72, color="0.5", lw=0.8, ls=":", label="stretch 72 dB")
    ax.set_xticks(list(xs))
    ax.set_xticklabels(corners)
    ax.set_ylabel("dB (0.8 V over rms input noise)")
    ax.set_title("DR at gain 1 against corner" + ("" if mrec else "\n(model: not run)"))
    ax.grid(alpha=0.3)
    ax.legend(fontsize=5.5)
    ax = axes[1]
    if models:
        for g, style in ((1.0, "-"), (5.0, "--")):
            for c in corners:
                pts = sorted((r["signal_v"], r["snr_db"]) for r in models[c]["dr"] if r["gain"] == g)
                ax.semilogx([p[0] for p in pts], [p[1] for p in pts], style, color=colour[c],
                            lw=1, label=f"gain {g:g}, {c}" if g == 1.0 else
                            (f"gain 5 (dashed)" if c == corners[0] else None))
        ax.set_title("Model SNR sweep" + mtag, fontsize=7)
        ax.set_xlabel("signal at the column (V)")
        ax.set_ylabel("SNR (dB)")
        ax.grid(alpha=0.3, which="both")
        ax.legend(fontsize=5.5)
    else:
        ax.axis("off")
        ax.text(0.5, 0.5, "model SNR sweep: not run\n(the model stands on signoff/pending)",
                ha="center", va="center")
    fig.tight_layout(rect=(0, 0.045, 1, 1))
    save_plot(fig, folder / "dr.png", stamp)

    # calibration
    fig, axes = plt.subplots(1, 2, figsize=(6.4, 4.0))
    m = len(cal_corners)
    for k, c in enumerate(cal_corners):
        s = [r[0] + (k - (m - 1) / 2) * 0.15 for r in cal[c]]
        axes[0].plot(s, [r[1] for r in cal[c]], "o", ms=4, color=colour[c], label=c)
        axes[1].plot(s, [r[2] for r in cal[c]], "o", ms=4, color=colour[c], label=c)
        axes[1].plot(s, [5 * (1 + r[3] / 100) for r in cal[c]], "x", ms=4, color=colour[c])
    axes[1].plot([], [], "x", ms=4, color="0.3", label="same run at mid-code 16")
    axes[0].axhline(16, color="0.5", lw=0.8, ls=":", label="mid-code 16")
    axes[0].set_xlabel("mismatch sample")
    axes[0].set_ylabel("trim code chosen")
    axes[0].yaxis.get_major_locator().set_params(integer=True)
    axes[0].set_title("Trim code (cal bench)")
    axes[1].axhline(4.95, color="k", lw=0.8, ls="--", label="limits 4.95, 5.05")
    axes[1].axhline(5.05, color="k", lw=0.8, ls="--")
    axes[1].axhline(4.985, color="0.5", lw=0.8, ls=":", label="stretch 4.985, 5.015")
    axes[1].axhline(5.015, color="0.5", lw=0.8, ls=":")
    axes[1].set_xlabel("mismatch sample")
    axes[1].set_ylabel("gain 5 after trim (o), at mid-code (x) (V/V)")
    axes[1].set_title("Gain after trim (cal bench)")
    for ax in axes:
        ax.grid(alpha=0.3)
        ax.legend(fontsize=5.5)
    fig.tight_layout(rect=(0, 0.045, 1, 1))
    save_plot(fig, folder / "cal.png", stamp)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    ap = argparse.ArgumentParser(prog="python3 -m kowgain.datasheet",
                                 description=__doc__.split("\n")[0])
    ap.add_argument("spec_dir", type=Path)
    ap.add_argument("--out", type=Path, default=Path("doc"))
    ap.add_argument("--model-from", type=Path)
    ap.add_argument("--bench-dir", action="append", default=[], metavar="BENCH=DIR")
    ap.add_argument("--limits", type=Path, default=Path("signoff/kowgain.limits.toml"))
    ap.add_argument("--project", type=Path, default=Path("signoff/kowgain.toml"))
    ap.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    ap.add_argument("--root", type=Path, default=Path("."))
    ap.add_argument("--group", type=Path, metavar="DIR",
                    help="the spec folder of the run of --group-project")
    ap.add_argument("--group-project", type=Path, default=Path("signoff/kowgain_group.toml"))
    args = ap.parse_args(argv)
    bench_dirs = {}
    for item in args.bench_dir:
        bench, sep, d = item.partition("=")
        if not sep or not bench or not d:
            print(f"datasheet: --bench-dir {item!r} is not BENCH=DIR", file=sys.stderr)
            return 2
        bench_dirs[bench] = Path(d)
    # the command as run inside the checkout: the spec folder by its path in that checkout
    rel = checkout_path(args.spec_dir)
    grel = checkout_path(args.group) if args.group else None
    shown = [rel if Path(a) == args.spec_dir else grel if args.group and Path(a) == args.group
             else a for a in argv]
    command = "python3 -m kowgain.datasheet " + " ".join(shown)
    try:
        text = generate(args.spec_dir, args.out, args.root, args.limits, args.project,
                        args.pending, args.model_from, bench_dirs, command,
                        group_dir=args.group, group_project=args.group_project)
    except DatasheetError as err:
        print(f"datasheet: {err}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "datasheet.md").write_text(text)
    print(f"datasheet: wrote {args.out / 'datasheet.md'} and {args.out / 'plots'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
