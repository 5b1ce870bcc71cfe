"""Measurements that the Kowgain decks can't make in ngspice itself.

- endpoint INL of a transfer curve, in % of full scale;
- the CDS difference (reset sample minus signal sample: positive for a falling column);
- settling into a band around the final value;
- noise summed from uncorrelated terms (root of the sum of squares).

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


def read_terms(path: Path) -> dict:
    """Lines `name value` (rms, one unit for all)."""
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    terms = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split()
        if len(parts) != 2:
            raise MeasureError(f"{path}:{n}: expected 'name value', got {text!r}")
        try:
            terms[parts[0]] = float(parts[1])
        except ValueError:
            raise MeasureError(f"{path}:{n}: not a number in {text!r}") from None
    if not terms:
        raise MeasureError(f"{path}: no terms")
    return terms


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
    """noise_terms_g5.txt and noise_terms_g1.txt: 'name uV' input-referred terms."""
    for tag in ("g5", "g1"):
        terms = read_terms(run / f"noise_terms_{tag}.txt")
        for name, value in terms.items():
            print(f"term_{tag}_{name}_uv = {value:.3f}")
        total = noise_sum(terms)
        print(f"vin_{tag}_uv = {total:.3f}")
    print("noise_is_estimate = 1")


def post_offset(run: Path) -> None:
    """offset_samples.txt: 'vout_reset vout_dark' (V): dark offset after CDS, in mV."""
    rows = read_table(run / "offset_samples.txt", 2)
    if len(rows) != 1:
        raise MeasureError("offset: expected one dark sample per run")
    print(f"vos_mv = {1000 * cds_difference(rows[0][0], rows[0][1]):.4f}")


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
