"""Tests of kowgain.measure on inputs with known answers (tests/cases/)."""
import math
import subprocess
import sys
from pathlib import Path

import pytest

from kowgain import measure as m

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def run_post(kind, folder):
    env = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    res = subprocess.run([sys.executable, "-m", "kowgain.measure", kind], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    figures = {}
    for line in res.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return res.returncode, figures, res.stderr


# ---- endpoint INL -----------------------------------------------------------------------

def test_inl_of_a_known_bow_is_half_a_percent():
    # 0.5 % exactly; a factor of 2 either way (0.25 or 1.0) is far outside 1 %
    rows = m.read_table(CASES / "inl_bow.txt", 3)
    x = [r[0] for r in rows]
    y = [m.cds_difference(r[1], r[2]) for r in rows]
    assert m.endpoint_inl_pct(x, y) == pytest.approx(0.5, rel=0.01)


def test_inl_of_a_straight_line_is_zero():
    x = [0.0, 0.2, 0.4, 0.8]
    assert m.endpoint_inl_pct(x, [0.1 + 0.75 * v for v in x]) == pytest.approx(0.0, abs=1e-9)


def test_inl_picks_the_larger_deviation_in_both_orders():
    # deviation +2 mV at one point and -3 mV at another, then the other way round
    x = [0.0, 0.25, 0.5, 0.75, 1.0]
    a = [0.0, 0.252, 0.5, 0.747, 1.0]
    b = [0.0, 0.247, 0.5, 0.752, 1.0]
    assert m.endpoint_inl_pct(x, a) == pytest.approx(0.3, rel=1e-6)
    assert m.endpoint_inl_pct(x, b) == pytest.approx(0.3, rel=1e-6)
    # unequal deviations, larger one first and last
    c = [0.0, 0.254, 0.5, 0.749, 1.0]
    d = [0.0, 0.251, 0.5, 0.746, 1.0]
    assert m.endpoint_inl_pct(x, c) == pytest.approx(0.4, rel=1e-6)
    assert m.endpoint_inl_pct(x, d) == pytest.approx(0.4, rel=1e-6)


def test_inl_does_not_depend_on_point_order():
    rows = m.read_table(CASES / "inl_bow.txt", 3)
    rows.reverse()
    x = [r[0] for r in rows]
    y = [m.cds_difference(r[1], r[2]) for r in rows]
    assert m.endpoint_inl_pct(x, y) == pytest.approx(0.5, rel=0.01)


def test_inl_rejects_too_few_or_repeated_points():
    with pytest.raises(m.MeasureError):
        m.endpoint_inl_pct([0.0, 1.0], [0.0, 1.0])
    with pytest.raises(m.MeasureError):
        m.endpoint_inl_pct([0.0, 0.5, 0.5, 1.0], [0.0, 0.5, 0.5, 1.0])


# ---- CDS difference: swapped samples show in the sign -----------------------------------

def test_cds_difference_sign():
    assert m.cds_difference(1.2, 0.4) == pytest.approx(0.8)
    assert m.cds_difference(0.4, 1.2) == pytest.approx(-0.8)


def test_post_inl_with_swapped_samples_flips_the_gain_sign(tmp_path):
    for name, sign in (("inl_bow.txt", 1), ("inl_bow_swapped.txt", -1)):
        (tmp_path / "inl_points.txt").write_text((CASES / name).read_text())
        code, fig, err = run_post("inl", tmp_path)
        assert code == 0, err
        assert fig["inl_pct"] == pytest.approx(0.5, rel=0.01)
        assert math.copysign(1, fig["inl_fit_gain"]) == sign
        assert abs(fig["inl_fit_gain"]) == pytest.approx(1.0, rel=1e-6)


def test_post_inl_refuses_a_swing_under_0v8(tmp_path):
    (tmp_path / "inl_points.txt").write_text((CASES / "inl_short_swing.txt").read_text())
    code, fig, err = run_post("inl", tmp_path)
    assert code == 1
    assert "inl_pct" not in fig
    assert "swing" in err


def test_offset_sign_and_scale(tmp_path):
    (tmp_path / "offset_samples.txt").write_text((CASES / "offset_samples.txt").read_text())
    code, fig, err = run_post("offset", tmp_path)
    assert code == 0, err
    assert fig["vos_mv"] == pytest.approx(0.7, rel=1e-3)


# ---- settling ---------------------------------------------------------------------------

def test_settling_of_an_exponential():
    tau, t0 = 100e-9, 1e-6
    t = [k * 5e-9 for k in range(1000)]
    v = [0.0 if tt <= t0 else 1.0 - math.exp(-(tt - t0) / tau) for tt in t]
    v[-1] = 1.0
    assert m.settle_time(t, v, t0, 1e-3) == pytest.approx(tau * math.log(1000), rel=0.02)


def test_settling_of_a_falling_step_and_the_later_excursion():
    t = [0, 1, 2, 3, 4, 5, 6]
    v = [1.0, 1.0, 0.5, 0.0, 0.02, 0.0, 0.0]   # back out of the band at 4, in again at 5
    assert m.settle_time(t, v, 1, 0.01) == pytest.approx(3.5, rel=1e-6)
    v2 = [1.0, 1.0, 0.02, 0.0, 0.0, 0.0, 0.0]  # the same band left earlier
    assert m.settle_time(t, v2, 1, 0.01) == pytest.approx(1.5, rel=1e-6)


def test_post_settle_from_file(tmp_path):
    for name in ("settle_step.txt", "settle_t0.txt"):
        (tmp_path / name.replace("settle_step", "settle_wave")).write_text((CASES / name).read_text())
    code, fig, err = run_post("settle", tmp_path)
    assert code == 0, err
    assert fig["t_settle_us"] == pytest.approx(0.6908, rel=0.02)


def test_settling_that_never_ends_fails():
    with pytest.raises(m.MeasureError):
        m.settle_time([0, 1, 2, 3], [0, 0, 1, 0.5], 0.5, 1e-3)


# ---- noise ------------------------------------------------------------------------------

def test_noise_sum_of_terms():
    assert m.noise_sum({"a": 3.0, "b": 4.0}) == pytest.approx(5.0)
    with pytest.raises(m.MeasureError):
        m.noise_sum({"a": float("nan")})
    with pytest.raises(m.MeasureError):
        m.noise_sum({})


def test_post_noise_from_files(tmp_path):
    for tag in ("g5", "g1"):
        name = f"noise_terms_{tag}.txt"
        (tmp_path / name).write_text((CASES / name).read_text())
    code, fig, err = run_post("noise", tmp_path)
    assert code == 0, err
    assert fig["vin_g5_uv"] == pytest.approx(130.0, rel=1e-4)
    assert fig["vin_g1_uv"] == pytest.approx(100.0, rel=1e-4)


# ---- missing or garbled input fails -----------------------------------------------------

def test_missing_input_fails(tmp_path):
    for kind in ("inl", "settle", "noise", "offset"):
        code, fig, err = run_post(kind, tmp_path)
        assert code == 1 and not fig, kind
        assert "missing" in err


def test_garbled_input_fails(tmp_path):
    (tmp_path / "inl_points.txt").write_text((CASES / "inl_garbled.txt").read_text())
    code, fig, err = run_post("inl", tmp_path)
    assert code == 1 and not fig
    (tmp_path / "inl_points.txt").write_text("0 1.2 x\n0.4 1.2 0.8\n0.8 1.2 0.4\n")
    code, fig, err = run_post("inl", tmp_path)
    assert code == 1 and not fig
    (tmp_path / "inl_points.txt").write_text("# only a comment\n")
    code, fig, err = run_post("inl", tmp_path)
    assert code == 1 and not fig


def test_unknown_post_is_a_usage_error(tmp_path):
    code, fig, err = run_post("nothing", tmp_path)
    assert code == 2
