"""gm/ID tables for sg13_hv_nmos and sg13_hv_pmos from ngspice DC sweeps.

For every corner of signoff/kowgain.limits.toml and several channel lengths, one
device of W = 10 um is swept in Vgs at |Vds| = 1.0 V, Vsb = 0, and the table
gives gm/ID, gm/gds (intrinsic gain), fT = gm / (2 pi Cgg), ID/W and Vgs.
Output: build/gmid/<device>_<corner>.csv, one row per (L, Vgs) point.

Usage: python3 -m kowgain.gmid [--out build/gmid] [--limits signoff/kowgain.limits.toml]
       python3 -m kowgain.gmid --lookup nmos tt 0.45 12    (Vgs, ID/W ... at gm/ID = 12)
"""
import argparse
import csv
import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

W_UM = 10.0
VDS = 1.0
LENGTHS = {"nmos": [0.45, 0.6, 1.0, 2.0, 4.0], "pmos": [0.4, 0.6, 1.0, 2.0, 4.0]}
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
OPS = ["ids", "gm", "gds", "cgg"]


def kit_models() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("gmid: PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (path / "models" / "cornerMOShv.lib").is_file():
        raise SystemExit(f"gmid: no ihp-sg13g2 ngspice models under {path}")
    return path


def deck(device: str, process: str, temp: float, vdd: float, models: Path) -> str:
    sign = 1.0 if device == "nmos" else -1.0
    lines = [f"* gm/ID sweep, sg13_hv_{device}, mos_{process}, {temp} C",
             f".lib {models}/models/cornerMOShv.lib mos_{process}",
             f".temp {temp}",
             f"VG g 0 0",
             f"VD d 0 {sign * VDS}"]
    saves = []
    for i, length in enumerate(LENGTHS[device]):
        # as/ad/ps/pd: 0.29 um diffusion each side, as the kit's defaults would draw
        lines.append(f"XM{i} d g 0 0 sg13_hv_{device} w={W_UM}u l={length}u "
                     f"as={W_UM*0.29}p ad={W_UM*0.29}p ps={2*(W_UM+0.29)}u pd={2*(W_UM+0.29)}u")
        saves += [f"@n.xm{i}.nsg13_hv_{device}[{op}]" for op in OPS]
    lines.append(".save " + " ".join(saves))
    step = 0.01
    lines += [".control", "set num_threads=1", f"dc VG 0 {sign * vdd} {sign * step}",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata sweep.dat " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_corner(device, corner, models, work: Path):
    work.mkdir(parents=True, exist_ok=True)
    init = ["set num_threads=1"] + [f"osdi {models}/osdi/{o}" for o in OSDI]
    (work / ".spiceinit").write_text("\n".join(init) + "\n")
    (work / "sweep.sp").write_text(deck(device, corner["process"], corner["temp"], corner["vdd"], models))
    res = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, capture_output=True, text=True, timeout=600)
    (work / "sweep.log").write_text(res.stdout + res.stderr)
    if res.returncode != 0 or not (work / "sweep.dat").is_file():
        raise SystemExit(f"gmid: ngspice failed for {device} at {corner['name']}, see {work}/sweep.log")
    rows = (work / "sweep.dat").read_text().split("\n")
    head = rows[0].split()
    data = [list(map(float, r.split())) for r in rows[1:] if r.strip()]
    if not data:
        raise SystemExit(f"gmid: empty sweep for {device} at {corner['name']}")
    out = []
    for i, length in enumerate(LENGTHS[device]):
        col = {op: head.index(f"@n.xm{i}.nsg13_hv_{device}[{op}]") for op in OPS}
        for r in data:
            ids, gm, gds, cgg = (abs(r[col[o]]) for o in OPS)
            if ids < 1e-12 or gm <= 0:
                continue
            out.append({"l_um": length, "vgs": abs(r[0]), "id_w_ua_um": ids / W_UM * 1e6,
                        "gm_id": gm / ids, "gm_gds": gm / gds if gds > 0 else float("inf"),
                        "ft_ghz": gm / (2 * math.pi * cgg) / 1e9 if cgg > 0 else 0.0})
    return out


def build(limits: Path, out: Path):
    corners = tomllib.loads(limits.read_text())["corner"]
    models = kit_models()
    for corner in corners:
        for device in ("nmos", "pmos"):
            rows = run_corner(device, corner, models, out / "run" / f"{device}_{corner['name']}")
            path = out / f"{device}_{corner['name']}.csv"
            with path.open("w", newline="") as f:
                w = csv.DictWriter(f, fieldnames=list(rows[0]))
                w.writeheader()
                w.writerows(rows)
            print(f"gmid: {path} ({len(rows)} points)")


def lookup(table: Path, length: float, gm_id: float) -> dict:
    """The point of one length nearest to a gm/ID target, on the strong-inversion side."""
    with table.open() as f:
        rows = [dict((k, float(v)) for k, v in r.items()) for r in csv.DictReader(f)]
    rows = [r for r in rows if abs(r["l_um"] - length) < 1e-9]
    if not rows:
        raise SystemExit(f"gmid: no length {length} um in {table}")
    peak = max(range(len(rows)), key=lambda k: rows[k]["gm_id"])
    return min(rows[peak:], key=lambda r: abs(r["gm_id"] - gm_id))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", default="build/gmid")
    ap.add_argument("--limits", default="signoff/kowgain.limits.toml")
    ap.add_argument("--lookup", nargs=4, metavar=("DEV", "CORNER", "L_UM", "GM_ID"))
    a = ap.parse_args(argv)
    if a.lookup:
        dev, corner, length, target = a.lookup
        r = lookup(Path(a.out) / f"{dev}_{corner}.csv", float(length), float(target))
        print(" ".join(f"{k}={v:.4g}" for k, v in r.items()))
        return 0
    build(Path(a.limits), Path(a.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
