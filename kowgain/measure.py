"""Measurements that the Kowgain decks can't make in ngspice itself.

- endpoint INL of a transfer curve, in % of full scale;
- the CDS difference (reset sample minus signal sample: positive for a falling column);
- settling into a band around the final value;
- the noise estimate: per-device .noise contributions of each phase grouped into terms by block,
  referred to the column line and summed (root of the sum of squares), and its row-correlated
  part (what all columns of a row share) against the rest.

Post scripts: `python3 -m kowgain.measure inl|settle|noise|offset` runs after a deck, reads the
file that the deck wrote in $SIGNOFF_DIR (the run folder; the current folder if unset), and
prints its figure as `name = number`. A missing, empty or garbled input is an error (exit 1):
never a zero.
"""
import math
import os
import sys
from pathlib import Path


class MeasureError(Exception):
    """An input that can't give a figure."""


def read_table(path: Path, ncols: int) -> list:
    """Rows of floats from a whitespace table; '#' lines are comments."""
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    rows = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split()
        if len(parts) != ncols:
            raise MeasureError(f"{path}:{n}: expected {ncols} numbers, got {text!r}")
        try:
            row = [float(p) for p in parts]
        except ValueError:
            raise MeasureError(f"{path}:{n}: not a number in {text!r}") from None
        if not all(math.isfinite(v) for v in row):
            raise MeasureError(f"{path}:{n}: not finite: {text!r}")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no data")
    return rows


def endpoint_inl_pct(x: list, y: list) -> float:
    """Largest deviation from the line through the first and last points, in % of |y_last - y_first|."""
    if len(x) != len(y) or len(x) < 3:
        raise MeasureError("INL needs at least 3 points, as many x as y")
    order = sorted(range(len(x)), key=lambda k: x[k])
    xs = [x[k] for k in order]
    ys = [y[k] for k in order]
    if len(set(xs)) != len(xs):
        raise MeasureError("INL needs distinct x values")
    full = ys[-1] - ys[0]
    if full == 0:
        raise MeasureError("INL: the endpoints have the same output")
    slope = full / (xs[-1] - xs[0])
    dev = [yy - (ys[0] + slope * (xx - xs[0])) for xx, yy in zip(xs, ys)]
    return 100.0 * max(abs(d) for d in dev) / abs(full)


def cds_difference(reset: float, signal: float) -> float:
    """Correlated double sampling: the reset sample minus the signal sample."""
    return reset - signal


def settle_time(t: list, v: list, t0: float, band: float) -> float:
    """Time from t0 until v stays within +-band x |final - initial| of its final value.

    final: the last sample; initial: the sample at t0 (the last one not after it). A waveform
    still moving in its last 5 % is an error, not a figure."""
    if len(t) != len(v) or len(t) < 2:
        raise MeasureError("settling needs a waveform of at least 2 points")
    if any(b <= a for a, b in zip(t, t[1:])):
        raise MeasureError("settling needs strictly increasing time")
    if not t[0] <= t0 < t[-1]:
        raise MeasureError(f"settling: t0 {t0} outside the waveform")
    if band <= 0:
        raise MeasureError("settling: the band must be positive")
    k0 = max(k for k in range(len(t)) if t[k] <= t0)
    final = v[-1]
    step = abs(final - v[k0])
    if step == 0:
        raise MeasureError("settling: no step after t0")
    tol = band * step
    # the waveform must have come to rest: its last 5 % of the window (two samples at least)
    # lies inside the band, else the final value itself is not known
    tail = [k for k in range(len(t)) if t[k] >= t[-1] - 0.05 * (t[-1] - t0)]
    tail = sorted(set(tail) | {len(t) - 2, len(t) - 1})
    if any(abs(v[k] - final) > tol for k in tail):
        raise MeasureError("settling: still moving at the end of the waveform")
    last_out = None
    for k in range(k0, len(t)):
        if abs(v[k] - final) > tol:
            last_out = k
    if last_out is None:
        return 0.0
    # interpolate the crossing into the band after the last sample outside it
    a, b = last_out, last_out + 1
    ea, eb = abs(v[a] - final) - tol, abs(v[b] - final) - tol
    frac = ea / (ea - eb) if ea != eb else 1.0
    return t[a] + frac * (t[b] - t[a]) - t0


def noise_sum(terms: dict) -> float:
    """Root of the sum of squares of uncorrelated rms terms."""
    if not terms:
        raise MeasureError("noise: no terms")
    for name, value in terms.items():
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"noise: term {name} is {value}")
    return math.sqrt(sum(v * v for v in terms.values()))


def read_noise_raw(path: Path) -> tuple:
    """An ngspice ASCII raw file of one integrated-noise plot (`write` after `noise ... 1`).

    Returns (total, entries): the output noise total onoise_total (V rms) and the list of
    (name, V rms) of every onoise_total_<source> vector, the prefix removed. Anything else in
    the plot (inoise_*) is read and checked, not returned."""
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = path.read_text().splitlines()
    try:
        nvars = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        npts = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        kvar = lines.index("Variables:")
        kval = lines.index("Values:")
    except (StopIteration, ValueError):
        raise MeasureError(f"{path}: not an ngspice ASCII raw file") from None
    if npts != 1:
        raise MeasureError(f"{path}: {npts} points, expected the 1 of an integrated-noise plot")
    names = []
    for n, line in enumerate(lines[kvar + 1:kval], kvar + 2):
        parts = line.split("\t")
        if len(parts) != 4 or parts[0] != "" or parts[1] != str(len(names)):
            raise MeasureError(f"{path}:{n}: garbled variable line {line!r}")
        name = parts[2]
        if not (name.startswith("v(") and name.endswith(")")):
            raise MeasureError(f"{path}:{n}: garbled variable name {name!r}")
        names.append(name[2:-1])
    if len(names) != nvars:
        raise MeasureError(f"{path}: {len(names)} variables listed, header says {nvars}")
    tokens = " ".join(lines[kval + 1:]).split()
    if len(tokens) != nvars + 1 or tokens[0] != "0":
        raise MeasureError(f"{path}: {len(tokens) - 1} values for {nvars} variables")
    try:
        values = [float(t) for t in tokens[1:]]
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    total = None
    entries = []
    for name, value in zip(names, values):
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"{path}: {name} is {value}")
        if name == "onoise_total":
            total = value
        elif name.startswith("onoise_total_"):
            entries.append((name[len("onoise_total_"):], value))
    if total is None:
        raise MeasureError(f"{path}: no onoise_total")
    if not entries:
        raise MeasureError(f"{path}: no per-device noise (run .noise with pts_per_summary)")
    return total, entries


def device_noise(total: float, entries: list, where: str = "noise") -> dict:
    """Each device's rms noise from its own noise sources.

    ngspice lists a device (name) and each of its sources (name_source). The device's own line
    is not used (for the kit's OSDI devices it is not the sum of its sources): a device's noise is
    the root sum of squares of its leaf sources, those whose name no other entry extends. The
    leaves must add up to onoise_total within 1 %, else something is missing or garbled."""
    names = {name for name, _ in entries}
    parents = set()
    for name in names:
        cut = name.rfind("_")
        while cut > 0:
            if name[:cut] in names:
                parents.add(name[:cut])
            cut = name.rfind("_", 0, cut)
    dev2 = {}
    for name, value in entries:
        if name in parents:
            continue
        owner = name
        cut = name.rfind("_")
        while cut > 0:
            if name[:cut] in parents:
                owner = name[:cut]
                break
            cut = name.rfind("_", 0, cut)
        dev2[owner] = dev2.get(owner, 0.0) + value * value
    leaves2 = sum(dev2.values())
    if total <= 0:
        raise MeasureError(f"{where}: onoise_total is {total}")
    if abs(math.sqrt(leaves2) / total - 1) > 0.01:
        raise MeasureError(f"{where}: the devices' sources add up to {math.sqrt(leaves2):.4g} V, "
                           f"onoise_total is {total:.4g} V")
    return {dev: math.sqrt(v2) for dev, v2 in dev2.items()}


def device_path(device: str) -> str:
    """Instance path of an ngspice device name: 'n.xdut.xcol.xgs.xm1.nsg13_hv_nmos' ->
    'xdut.xcol.xgs.xm1.nsg13_hv_nmos' (the leading type letter of a subcircuit device dropped)."""
    if len(device) > 2 and device[1] == "." and device[0].isalpha():
        return device[2:]
    return device


# Blocks of the chain, by instance path (cells/kowgain_one.spice, cells/column.spice, the bench):
# first match wins. 'fixture': the noise bench's own DC paths and kT reference (RFX*).
NOISE_BLOCKS = (
    ("fixture", "rfx"),
    ("pixel", "xpix."),
    ("colload", "xdut.xcol.xload."),
    ("calmux", "xdut.xcol.xmux."),
    ("gainstage", "xdut.xcol.xgs."),
    ("sfbuf", "xdut.xcol.xsf."),
    ("cds", "xdut.xcol.xcds."),
    ("bias", "xdut.xbias."),
    ("bias", "xdut.xcol.xcb."),      # the column's own bias cell (colbias): counted with the bias
    ("ctia", "xdut.xctia."),
    ("ip_other", "xdut."),
)


def noise_block(device: str) -> str:
    path = device_path(device)
    for block, prefix in NOISE_BLOCKS:
        if path.startswith(prefix):
            return block
    return "sources"


def block_noise(devices: dict) -> dict:
    """Root sum of squares of the devices of each block (V rms)."""
    out = {}
    for dev, value in devices.items():
        b = noise_block(dev)
        out[b] = out.get(b, 0.0) + value * value
    return {b: math.sqrt(v2) for b, v2 in out.items()}


def short_device(device: str) -> str:
    """A figure-name form of a device: 'n.xdut.xctia.xm1.nsg13_hv_pmos' -> 'xctia_xm1'."""
    path = device_path(device)
    parts = path.split(".")
    if parts[0] == "xdut":
        parts = parts[1:]
    if len(parts) > 1 and (parts[-1].startswith("nsg13") or parts[-1] in ("nr1", "r1", "c1")):
        parts = parts[:-1]
    return "_".join(p.replace(" ", "") for p in parts)


FRONT_BLOCKS = ("pixel", "colload", "calmux", "gainstage", "sfbuf", "bias")
META_KEYS = ("kt_rms_1p", "co", "cs", "ca", "cc", "ng", "g_s_g5", "g_s_g1", "k_x_g5", "k_x_g1")


def noise_estimate(meta: dict, phases: dict) -> dict:
    """The input-referred noise terms (V rms) of one gain, from the noise bench's phases.

    meta: kt_rms_1p (V rms of kT/1 pF), co, cs (F), ng (noise gain VREF -> VOUT in transfer),
    g_s (LF gain COL -> S). phases: 'p1', 'p2', 'p3', 'p4', each {device: V rms} at its sampled
    quantity (benches/noise.sp). Returns (terms, extra): terms summed, and extra figures."""
    for key in ("kt_rms_1p", "co", "cs", "ng", "g_s"):
        v = meta.get(key)
        if v is None:
            raise MeasureError(f"noise: {key} missing")
        if not math.isfinite(v) or v <= 0:
            raise MeasureError(f"noise: {key} is {v}")
    kt = meta["kt_rms_1p"] ** 2 * 1e-12
    co, cs, ng, g_s = meta["co"], meta["cs"], meta["ng"], meta["g_s"]
    c_bus = co * (ng - 1) - cs
    if c_bus <= 0:
        raise MeasureError(f"noise: C_bus = CO (NG - 1) - CS is {c_bus:.4g} F (NG {ng})")
    to_in_s = 1 / g_s                 # S (or the P1 probe) to the column line
    to_in_out = co / (cs * g_s)       # VOUT to the column line
    blocks = {p: block_noise(devs) for p, devs in phases.items()}
    for p in ("p1", "p2"):
        for b in FRONT_BLOCKS + ("cds",):
            if b not in blocks[p]:
                raise MeasureError(f"noise: phase {p} has no device of block {b}")
    for p in ("p3", "p4"):
        if "ctia" not in blocks[p]:
            raise MeasureError(f"noise: phase {p} has no device of the bus amplifier")
    terms = {}
    for b in FRONT_BLOCKS:
        terms[b] = math.hypot(blocks["p1"][b], blocks["p2"][b]) * to_in_s
    terms["clamp"] = blocks["p1"]["cds"] * to_in_s
    terms["sample"] = blocks["p2"]["cds"] * to_in_s
    rest = [blocks[p].get(b, 0.0) for p in ("p1", "p2") for b in ("ctia", "ip_other", "sources")]
    terms["other"] = math.sqrt(sum(v * v for v in rest)) * to_in_s
    p3 = [v for b, v in blocks["p3"].items() if b != "fixture"]
    terms["ctia_ca"] = math.sqrt(sum(v * v for v in p3)) * ng * to_in_out
    terms["ctia_amp"] = blocks["p4"]["ctia"] * to_in_out
    p4 = [v for b, v in blocks["p4"].items() if b not in ("fixture", "ctia")]
    terms["transfer_other"] = math.sqrt(sum(v * v for v in p4)) * to_in_out
    terms["ctia_co"] = math.sqrt(kt * (co + c_bus)) / co * to_in_out
    fix = [blocks["p1"].get("fixture", 0.0) * to_in_s, blocks["p2"].get("fixture", 0.0) * to_in_s,
           blocks["p3"].get("fixture", 0.0) * ng * to_in_out,
           blocks["p4"].get("fixture", 0.0) * to_in_out]
    extra = {"c_bus": c_bus, "fixture": math.sqrt(sum(v * v for v in fix))}
    return terms, extra


# What all columns of a row share (design review D2): the bias block, the divider, and the bench's
# IBIAS and VREF sources (their source impedances RBIAS, RREF). Their noise is the same waveform in
# every column at each sampling phase, so CDS keeps it as row-correlated noise. Paths are matched
# as prefixes (ending in '.'), bench devices by their whole name.
ROW_SHARED = ("xdut.xbias.", "xdut.xdiv.", "rbias", "rref")


def row_shared(device: str) -> bool:
    """Whether a device belongs to what all columns of a row share (ROW_SHARED)."""
    path = device_path(device)
    return any(path.startswith(s) if s.endswith(".") else path == s for s in ROW_SHARED)


def row_noise(meta: dict, phases: dict) -> dict:
    """The row-correlated part of one gain's input-referred noise, and the rest apart from it.

    meta and phases as for noise_estimate. Every device of ROW_SHARED counts in every phase in
    which it reaches the output, with that phase's referral (P1, P2: 1/G_s; P3: NG CO/(CS G_s);
    P4: CO/(CS G_s)); the rest is every other device of the same phases and the CO reset term.
    Both are root sums of squares of their own devices, so row^2 + rest^2 is noise_estimate's
    total^2 (checked). Returns row, rest, ratio (row / rest), row_front (P1 and P2: the clamp and
    the sample, common in time to every column of the row), row_bus (P3 and P4: each column's
    own bus slot) and shared: {device: V rms over all phases}. A phase without a device of the
    bias block fails: the row part would be missing, not zero."""
    for p in ("p1", "p2", "p3", "p4"):
        if p not in phases:
            raise MeasureError(f"noise: phase {p} missing")
        if not any(device_path(d).startswith("xdut.xbias.") for d in phases[p]):
            raise MeasureError(f"noise: phase {p} has no device of the bias block")
    terms, _ = noise_estimate(meta, phases)
    g_s = meta["g_s"]
    to_in_s = 1 / g_s
    to_in_out = meta["co"] / (meta["cs"] * g_s)
    scale = {"p1": to_in_s, "p2": to_in_s, "p3": meta["ng"] * to_in_out, "p4": to_in_out}
    shared2 = {}
    front2 = bus2 = 0.0
    rest2 = terms["ctia_co"] ** 2
    for p in ("p1", "p2", "p3", "p4"):
        for dev, value in phases[p].items():
            if noise_block(dev) == "fixture":
                continue
            v2 = (value * scale[p]) ** 2
            if row_shared(dev):
                shared2[dev] = shared2.get(dev, 0.0) + v2
                if p in ("p1", "p2"):
                    front2 += v2
                else:
                    bus2 += v2
            else:
                rest2 += v2
    row2 = front2 + bus2
    total2 = noise_sum(terms) ** 2
    if abs(row2 + rest2 - total2) > 1e-9 * total2:
        raise MeasureError(f"noise: row^2 + rest^2 = {row2 + rest2:.6g} differs from the "
                           f"total^2 {total2:.6g}")
    if row2 <= 0:
        raise MeasureError("noise: no noise from what the columns of a row share")
    if rest2 <= 0:
        raise MeasureError("noise: no noise apart from the row part")
    row, rest = math.sqrt(row2), math.sqrt(rest2)
    return {"row": row, "rest": rest, "ratio": row / rest, "row_front": math.sqrt(front2),
            "row_bus": math.sqrt(bus2), "shared": {d: math.sqrt(v) for d, v in shared2.items()}}


def top_devices(devices: dict, scale: float, n: int) -> list:
    """The n largest (device, scaled noise), fixtures left out, largest first."""
    ranked = sorted(((scale * v, d) for d, v in devices.items() if noise_block(d) != "fixture"),
                    key=lambda t: (-t[0], t[1]))
    return [(d, v) for v, d in ranked[:n]]


def read_meta(path: Path) -> dict:
    """Lines `name value` (the noise bench's meta file); every name once."""
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    meta = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split()
        if len(parts) != 2:
            raise MeasureError(f"{path}:{n}: expected 'name value', got {text!r}")
        try:
            value = float(parts[1])
        except ValueError:
            raise MeasureError(f"{path}:{n}: not a number in {text!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{n}: not finite: {text!r}")
        if parts[0] in meta:
            raise MeasureError(f"{path}:{n}: {parts[0]} given twice")
        meta[parts[0]] = value
    for key in META_KEYS:
        if key not in meta:
            raise MeasureError(f"{path}: {key} missing")
    return meta


# ---- post scripts ---------------------------------------------------------------------------

# the specification's INL row holds over a 0.8 V column swing: a shorter sweep gives no figure
INL_MIN_SWING_V = 0.8


def post_inl(run: Path) -> None:
    """inl_points.txt: 'dcol vout_reset vout_signal' per point (V); output = CDS difference.

    The column swing (largest minus smallest dcol) must reach INL_MIN_SWING_V."""
    rows = read_table(run / "inl_points.txt", 3)
    x = [r[0] for r in rows]
    swing = max(x) - min(x)
    if swing < INL_MIN_SWING_V:
        raise MeasureError(f"INL: column swing {swing:.4f} V is under {INL_MIN_SWING_V} V")
    y = [cds_difference(r[1], r[2]) for r in rows]
    print(f"inl_pct = {endpoint_inl_pct(x, y):.4f}")
    slope = (y[-1] - y[0]) / (x[-1] - x[0])
    print(f"inl_fit_gain = {slope:.5f}")


def post_settle(run: Path) -> None:
    """settle_wave.txt: 't v' rows; settle_t0.txt: 't0'. Band 0.1 %."""
    rows = read_table(run / "settle_wave.txt", 2)
    t0 = read_table(run / "settle_t0.txt", 1)[0][0]
    ts = settle_time([r[0] for r in rows], [r[1] for r in rows], t0, 1e-3)
    print(f"t_settle_us = {ts * 1e6:.4f}")


def post_noise(run: Path) -> None:
    """benches/noise.sp's files: noise_meta.txt and the ASCII raw files noise_p1_g5.raw,
    noise_p2_g5.raw, noise_p1_g1.raw, noise_p2_g1.raw, noise_p3.raw, noise_p4.raw."""
    meta = read_meta(run / "noise_meta.txt")
    phases = {}
    for name in ("p1_g5", "p2_g5", "p1_g1", "p2_g1", "p3", "p4"):
        total, entries = read_noise_raw(run / f"noise_{name}.raw")
        phases[name] = device_noise(total, entries, f"noise_{name}.raw")
    out = []
    for tag in ("g5", "g1"):
        m = dict(meta, g_s=meta[f"g_s_{tag}"])
        terms, extra = noise_estimate(m, {"p1": phases[f"p1_{tag}"], "p2": phases[f"p2_{tag}"],
                                          "p3": phases["p3"], "p4": phases["p4"]})
        for name, value in terms.items():
            out.append(f"term_{tag}_{name}_uv = {1e6 * value:.3f}")
        total = noise_sum(terms)
        out.append(f"vin_{tag}_uv = {1e6 * total:.3f}")
        out.append(f"fixture_{tag}_uv = {1e6 * extra['fixture']:.4f}")
        row = row_noise(m, {"p1": phases[f"p1_{tag}"], "p2": phases[f"p2_{tag}"],
                            "p3": phases["p3"], "p4": phases["p4"]})
        out.append(f"vin_row_{tag}_uv = {1e6 * row['row']:.3f}")
        out.append(f"vin_rest_{tag}_uv = {1e6 * row['rest']:.3f}")
        out.append(f"row_ratio_{tag} = {row['ratio']:.4f}")
        out.append(f"vin_row_front_{tag}_uv = {1e6 * row['row_front']:.3f}")
        out.append(f"vin_row_bus_{tag}_uv = {1e6 * row['row_bus']:.3f}")
        for d, v in top_devices(row["shared"], 1.0, 4):
            out.append(f"row_{short_device(d)}_{tag}_uv = {1e6 * v:.3f}")
        if tag == "g1":
            out.append(f"dr_g1_est_db = {20 * math.log10(0.8 / total):.3f}")
            to_in_out = meta["co"] / (meta["cs"] * meta["g_s_g1"])
            for d, v in top_devices(phases["p3"], meta["ng"] * to_in_out, 6):
                out.append(f"ctia_az_{short_device(d)}_g1_uv = {1e6 * v:.3f}")
            for d, v in top_devices(phases["p4"], to_in_out, 6):
                out.append(f"ctia_xfer_{short_device(d)}_g1_uv = {1e6 * v:.3f}")
    out.append(f"c_bus_pf = {1e12 * extra['c_bus']:.4f}")
    out.append(f"noise_gain = {meta['ng']:.4f}")
    out.append(f"k_x = {meta['k_x_g1']:.4f}")
    out.append("noise_is_estimate = 1")
    # print only once every figure was made: a failure leaves no partial figures
    print("\n".join(out))


# the chain's nominal conversion at gain 1 from the column line to VOUT (architecture: VOUT =
# VREF - 0.75 x gain x dCOL): refers the column's fall in a dark row to the bus output
CONV_G1 = 0.75


def post_offset(run: Path) -> None:
    """offset_samples.txt: 'vout_reset vout_dark col_drift_mv', one row (benches/offset.sp).

    vout_reset, vout_dark (V): the bus output at 6.24 us (the measured column's BRST) and at
    6.39 us (the end of its transfer); col_drift_mv (mV): the column line at 2.45 us (50 ns after
    CLAMP falls) less the column line at 5.95 us (50 ns before SAMPLE falls), positive for a
    falling column.

    vos_mv = 1000 (vout_reset - vout_dark): the dark offset after CDS, the row's figure;
    pixel_mv = CONV_G1 x col_drift_mv: the column's fall through the nominal gain-1 conversion,
    the pixel's share (in a dark row the column moves through the pixel's follower and the
    column load's held current, so the load's droop is in it too);
    rest_mv = vos_mv - pixel_mv: the gain stage, the follower buffer, the CDS switches and the
    bus amplifier."""
    rows = read_table(run / "offset_samples.txt", 3)
    if len(rows) != 1:
        raise MeasureError("offset: expected one dark sample per run")
    vout_reset, vout_dark, col_drift_mv = rows[0]
    vos = 1000 * cds_difference(vout_reset, vout_dark)
    pixel = CONV_G1 * col_drift_mv
    print(f"vos_mv = {vos:.4f}")
    print(f"pixel_mv = {pixel:.5f}")
    print(f"rest_mv = {vos - pixel:.4f}")


POSTS = {"inl": post_inl, "settle": post_settle, "noise": post_noise, "offset": post_offset}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in POSTS:
        print(f"usage: python3 -m kowgain.measure {{{'|'.join(POSTS)}}}", file=sys.stderr)
        return 2
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        POSTS[argv[0]](run)
    except MeasureError as err:
        print(f"measure {argv[0]}: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
