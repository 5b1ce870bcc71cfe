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
    # a known answer: a factor of 2 or a swapped edge is far outside the tolerance
    (tmp_path / "offset_samples.txt").write_text((CASES / "offset_pixel.txt").read_text())
    code, fig, err = run_post("offset", tmp_path)
    assert code == 0, err
    assert fig["vos_mv"] == pytest.approx(0.7, rel=1e-3)
    assert fig["pixel_mv"] == pytest.approx(0.3, rel=1e-3)
    assert fig["rest_mv"] == pytest.approx(0.4, rel=1e-3)


def test_offset_keeps_a_small_column_fall(tmp_path):
    # a fall of 18.5 uV (the pixel's share at tt) survives to pixel_mv to 0.01 uV: the file
    # carries the fall itself, not two 2 V levels rounded to 10 uV each
    (tmp_path / "offset_samples.txt").write_text("1.20004 1.19417 0.0185453\n")
    code, fig, err = run_post("offset", tmp_path)
    assert code == 0, err
    assert fig["pixel_mv"] == pytest.approx(0.75 * 0.0185453, abs=1e-5)
    assert fig["rest_mv"] == pytest.approx(5.87 - 0.75 * 0.0185453, abs=1e-4)


def test_offset_swapped_samples_change_sign(tmp_path):
    (tmp_path / "offset_samples.txt").write_text((CASES / "offset_pixel_swapped.txt").read_text())
    code, fig, err = run_post("offset", tmp_path)
    assert code == 0, err
    assert fig["vos_mv"] == pytest.approx(-0.7, rel=1e-3)
    assert fig["pixel_mv"] == pytest.approx(-0.3, rel=1e-3)
    assert fig["rest_mv"] == pytest.approx(-0.4, rel=1e-3)


def test_offset_refuses_a_short_or_garbled_sample(tmp_path):
    # the two-column file of the bench before the pixel's share (no column fall), a row of four
    # numbers (the column's two levels instead of its fall), a garbled number, and two samples in
    # one run: no figure at all
    for text in ((CASES / "offset_samples.txt").read_text(),
                 "1.2000 1.1993 2.5000 2.4996\n",
                 (CASES / "offset_garbled.txt").read_text(),
                 (CASES / "offset_pixel.txt").read_text() + "1.2000 1.1990 0.3\n"):
        (tmp_path / "offset_samples.txt").write_text(text)
        code, fig, err = run_post("offset", tmp_path)
        assert code == 1 and not fig, text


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


# ---- noise ----------------------------------------------------------------------------
# tests/cases/noise_*: the noise bench's files for a made-up chain with round terms (uV at the
# column line): front end pixel 60 (clamp) and 80 (sample) -> 100, gain stage 80 and 60 -> 100,
# sfbuf 30 and 40 -> 50, calmux 10, bias 10, colload 0; clamp 40, sample 50, other 5 (a bench
# source); bus amplifier: CA 32 and 9.6 uV across CA x NG 2.5 / 0.8 -> 100 and 30, transfer
# 64 and 48 uV at VOUT / 0.8 -> 100, select switch 20; CO reset sqrt(kT (CO + C_bus)) / CO / 0.8
# with kT 4e-21 J, CO 2 pF, C_bus = 2 pF x 1.5 - 2 pF = 1 pF: 68.465. Gain 5: front end the
# same, the bus amplifier's terms a fifth. Sums 229.810 (gain 1) and 166.926 uV (gain 5).
NOISE_FILES = ("noise_meta.txt", "noise_p1_g5.raw", "noise_p2_g5.raw", "noise_p1_g1.raw",
               "noise_p2_g1.raw", "noise_p3.raw", "noise_p4.raw")
NOISE_G1 = {"pixel": 100, "colload": 0, "calmux": 10, "gainstage": 100, "sfbuf": 50, "bias": 10,
            "clamp": 40, "sample": 50, "other": 5, "ctia_ca": 104.403, "ctia_amp": 100,
            "transfer_other": 20, "ctia_co": 68.465}


def noise_run(tmp_path, edit=None):
    for name in NOISE_FILES:
        # the ASCII raw cases are kept as .raw.txt (the project ignores *.raw, which are outputs)
        text = (CASES / (name + ".txt" if name.endswith(".raw") else name)).read_text()
        if edit and name in edit:
            text = edit[name](text)
        (tmp_path / name).write_text(text)
    return run_post("noise", tmp_path)


def test_noise_sum_of_terms():
    assert m.noise_sum({"a": 3.0, "b": 4.0}) == pytest.approx(5.0)
    with pytest.raises(m.MeasureError):
        m.noise_sum({"a": float("nan")})
    with pytest.raises(m.MeasureError):
        m.noise_sum({"a": -1.0})
    with pytest.raises(m.MeasureError):
        m.noise_sum({})


def test_noise_estimate_known_terms(tmp_path):
    code, fig, err = noise_run(tmp_path)
    assert code == 0, err
    for name, value in NOISE_G1.items():
        assert fig[f"term_g1_{name}_uv"] == pytest.approx(value, abs=0.01), name
    for name in ("ctia_ca", "ctia_amp", "transfer_other", "ctia_co"):
        assert fig[f"term_g5_{name}_uv"] == pytest.approx(NOISE_G1[name] / 5, abs=0.01), name
    for name in ("pixel", "gainstage", "sfbuf", "clamp", "sample"):
        assert fig[f"term_g5_{name}_uv"] == pytest.approx(NOISE_G1[name], abs=0.01), name
    assert fig["vin_g1_uv"] == pytest.approx(229.810, abs=0.01)
    assert fig["vin_g5_uv"] == pytest.approx(166.926, abs=0.01)
    assert fig["c_bus_pf"] == pytest.approx(1.0, rel=1e-4)
    assert fig["fixture_g1_uv"] == pytest.approx(1.0, rel=1e-3)
    assert fig["noise_is_estimate"] == 1
    assert fig["dr_g1_est_db"] == pytest.approx(20 * math.log10(0.8 / 229.810e-6), abs=0.01)


def test_noise_device_line_is_not_its_sources():
    # the device's own line (9.9 mV here, like the kit's OSDI device totals) is ignored
    total, entries = m.read_noise_raw(CASES / "noise_p1_g1.raw.txt")
    dev = m.device_noise(total, entries)
    assert dev["n.xpix.xmsf.nsg13_hv_nmos"] == pytest.approx(48e-6, rel=1e-9)
    assert m.noise_block("n.xpix.xmsf.nsg13_hv_nmos") == "pixel"
    assert m.noise_block("n.xdut.xcol.xgs.xm1.nsg13_hv_nmos") == "gainstage"
    assert m.noise_block("rfxg_thermal") == "fixture"
    assert m.noise_block("rbias") == "sources"


def test_noise_top_contributors_in_both_orders(tmp_path):
    # xm1 (100 uV) above xsrb (30 uV) whichever comes first in the file
    def swap(text):
        return (text.replace("xm1.", "TMP.").replace("xsrb.", "xm1.").replace("TMP.", "xsrb.")
                .replace("3.200000000000000e-05", "TMPV").replace("9.600000000000000e-06",
                "3.200000000000000e-05").replace("TMPV", "9.600000000000000e-06"))
    for edit in (None, {"noise_p3.raw": swap}):
        code, fig, err = noise_run(tmp_path, edit)
        assert code == 0, err
        order = [k for k in fig if k.startswith("ctia_az_")]
        # (the bias block's IBCT sink, silent in this case, comes last)
        assert order == ["ctia_az_xctia_xm1_g1_uv", "ctia_az_xctia_xsrb_g1_uv",
                         "ctia_az_xbias_xmn3_g1_uv"]
        assert fig["ctia_az_xbias_xmn3_g1_uv"] == 0
        assert fig["ctia_az_xctia_xm1_g1_uv"] == pytest.approx(100.0, abs=0.01)
        assert fig["ctia_az_xctia_xsrb_g1_uv"] == pytest.approx(30.0, abs=0.01)
    devs = {"a": 1.0, "b": 2.0, "rfxq": 5.0}
    assert m.top_devices(devs, 1.0, 2) == [("b", 2.0), ("a", 1.0)]
    assert m.top_devices(dict(reversed(list(devs.items()))), 1.0, 2) == [("b", 2.0), ("a", 1.0)]


def test_noise_negative_bus_capacitance_fails(tmp_path):
    # NG below 1 + CS/CO gives C_bus < 0: a wrong sign, never a figure
    code, fig, err = noise_run(tmp_path, {"noise_meta.txt": lambda t: t.replace("ng 2.5", "ng 1.8")})
    assert code == 1 and not fig
    assert "C_bus" in err


def test_noise_missing_term_fails(tmp_path):
    # no sfbuf device in the sample phase
    def drop(text):
        return text.replace("xdut.xcol.xsf.xmsf", "xdut.xcol.xsq.xmsf")
    code, fig, err = noise_run(tmp_path, {"noise_p2_g1.raw": drop})
    assert code == 1 and not fig
    assert "sfbuf" in err


def test_noise_nan_or_garbled_or_short_fails(tmp_path):
    def nan(text):
        return text.replace("1.000000000000000e+00", "nan", 1)
    def garble(text):
        return text.replace("\t3\tv(", "\t3\tv", 1)
    def short(text):
        return text.rsplit("\n", 2)[0] + "\n"
    def sources_off(text):
        # a source's value changed: the leaves no longer add up to onoise_total
        return text.replace("3.200000000000000e-05", "6.400000000000000e-05")
    for edit in (nan, garble, short, sources_off):
        code, fig, err = noise_run(tmp_path, {"noise_p3.raw": edit})
        assert code == 1 and not fig, edit.__name__
    code, fig, err = noise_run(tmp_path, {"noise_meta.txt": lambda t: t.replace("co 2e-12", "co x")})
    assert code == 1 and not fig
    code, fig, err = noise_run(tmp_path, {"noise_meta.txt": lambda t: t.replace("ng 2.5\n", "")})
    assert code == 1 and not fig and "ng missing" in err


# tests/cases/noise_row/: the row-correlated part. Made-up terms (uV at the column line, both
# gains alike in P1 and P2; P3 and P4 at gain 1, a fifth at gain 5). Shared by every column of a
# row: the bias block's master diode xmn0 30 (clamp) and 40 (sample), VREF's source rref 20
# (clamp), the divider 10 and IBIAS's source rbias 20 (sample), the bus amplifier's bias sink xmn3
# 30 (auto-zero), rref 20 (auto-zero) and 30 (transfer). The column's own: pixel 60 / 80, gain
# stage 80 / 60, the column's bias cell xcb 40 / 30, the bus amplifier 100 (auto-zero) and 80
# (transfer), the bus switch 20, CO reset 68.465 (13.693 at gain 5).
# Gain 1: row^2 = 3400 (front) + 2200 (bus) = 5600 -> 74.833; rest^2 = 43987.5 -> 209.732.
# Gain 5: row^2 = 3400 + 88 = 3488 -> 59.059; rest^2 = 23359.5 -> 152.838.
ROW_CASE = CASES / "noise_row"
ROW_G1 = {"vin_row_g1_uv": 74.833, "vin_rest_g1_uv": 209.732, "row_ratio_g1": 0.3568,
          "vin_row_front_g1_uv": 58.310, "vin_row_bus_g1_uv": 46.904}
ROW_G5 = {"vin_row_g5_uv": 59.059, "vin_rest_g5_uv": 152.838, "row_ratio_g5": 0.3864,
          "vin_row_front_g5_uv": 58.310, "vin_row_bus_g5_uv": 9.381}


def row_run(tmp_path, edit=None):
    for name in NOISE_FILES:
        text = (ROW_CASE / (name + ".txt" if name.endswith(".raw") else name)).read_text()
        if edit and name in edit:
            text = edit[name](text)
        (tmp_path / name).write_text(text)
    return run_post("noise", tmp_path)


def row_phases(tag):
    meta = m.read_meta(ROW_CASE / "noise_meta.txt")
    phases = {}
    for p, f in (("p1", f"p1_{tag}"), ("p2", f"p2_{tag}"), ("p3", "p3"), ("p4", "p4")):
        total, entries = m.read_noise_raw(ROW_CASE / f"noise_{f}.raw.txt")
        phases[p] = m.device_noise(total, entries)
    return dict(meta, g_s=meta[f"g_s_{tag}"]), phases


def test_noise_row_part_of_a_known_case(tmp_path):
    code, fig, err = row_run(tmp_path)
    assert code == 0, err
    for name, value in {**ROW_G1, **ROW_G5}.items():
        assert fig[name] == pytest.approx(value, abs=1e-3 if "ratio" in name else 0.01), name
    for tag in ("g1", "g5"):
        # the row part and the rest make up the whole estimate
        assert math.hypot(fig[f"vin_row_{tag}_uv"], fig[f"vin_rest_{tag}_uv"]) == \
            pytest.approx(fig[f"vin_{tag}_uv"], abs=0.01)
    # each shared device over its phases: xmn0 hypot(30, 40), rref hypot(20, 20, 30) at gain 1
    assert fig["row_xbias_xmn0_g1_uv"] == pytest.approx(50.0, abs=0.01)
    assert fig["row_rref_g1_uv"] == pytest.approx(41.231, abs=0.01)
    assert fig["row_xbias_xmn3_g1_uv"] == pytest.approx(30.0, abs=0.01)
    assert fig["row_rref_g5_uv"] == pytest.approx(21.260, abs=0.01)


def test_noise_row_part_moves_with_a_swapped_term(tmp_path):
    # VREF's transfer-phase source renamed to the previous column's (a column's own): 900 uV^2 of
    # the row part at gain 1 moves to the rest
    code, fig, err = row_run(tmp_path, {"noise_p4.raw": lambda t: t.replace("_rref", "_rprev")})
    assert code == 0, err
    assert fig["vin_row_g1_uv"] == pytest.approx(math.sqrt(5600 - 900), abs=0.01)
    assert fig["vin_rest_g1_uv"] == pytest.approx(math.sqrt(43987.5 + 900), abs=0.01)
    assert fig["vin_row_front_g1_uv"] == pytest.approx(58.310, abs=0.01)
    # the column's bias cell renamed into the bias block: 1600 uV^2 moves into the row part
    code, fig, err = row_run(tmp_path, {"noise_p1_g1.raw": lambda t: t.replace("xcol.xcb.xmng", "xbias.xmng")})
    assert code == 0, err
    assert fig["vin_row_g1_uv"] == pytest.approx(math.sqrt(5600 + 1600), abs=0.01)
    assert fig["vin_row_front_g1_uv"] == pytest.approx(math.sqrt(3400 + 1600), abs=0.01)
    assert fig["term_g1_bias_uv"] == pytest.approx(70.711, abs=0.01)


def test_noise_row_devices_ranked_in_both_orders():
    # gain 1: xmn0 50 > rref 41.2 > xmn3 30 > rbias 20 > divider 10; gain 5: rref 21.26 > rbias 20
    for tag, first in (("g1", ["n.xdut.xbias.xmn0.nsg13_hv_nmos", "rref",
                               "n.xdut.xbias.xmn3.nsg13_hv_nmos", "rbias"]),
                       ("g5", ["n.xdut.xbias.xmn0.nsg13_hv_nmos", "rref", "rbias",
                               "n.xdut.xdiv.xr1.nr1"])):
        meta, phases = row_phases(tag)
        backwards = {p: dict(reversed(list(d.items()))) for p, d in phases.items()}
        for ph in (phases, backwards):
            row = m.row_noise(meta, ph)
            assert [d for d, _ in m.top_devices(row["shared"], 1.0, 4)] == first
        assert m.row_noise(meta, phases)["row"] == pytest.approx(m.row_noise(meta, backwards)["row"])
    assert m.row_shared("rref") and m.row_shared("n.xdut.xdiv.xr1.nr1")
    assert not m.row_shared("rrefx") and not m.row_shared("n.xdut.xcol.xcb.xmng.nsg13_hv_nmos")


def test_noise_row_missing_or_garbled_fails(tmp_path):
    # the transfer phase without any device of the bias block: the row part would be missing
    code, fig, err = row_run(tmp_path, {"noise_p4.raw": lambda t: t.replace("xbias.xmn3", "xctia.xmn3")})
    assert code == 1 and not fig and "bias block" in err
    # a shared source's value garbled
    code, fig, err = row_run(tmp_path, {"noise_p3.raw": lambda t: t.replace("6.400000000000000e-06", "nan")})
    assert code == 1 and not fig
    meta, phases = row_phases("g1")
    del phases["p3"]
    with pytest.raises(m.MeasureError):
        m.row_noise(meta, phases)
    # every shared device silent: no row figure, not a zero
    meta, phases = row_phases("g1")
    quiet = {p: {d: (0.0 if m.row_shared(d) else v) for d, v in devs.items()} for p, devs in phases.items()}
    with pytest.raises(m.MeasureError, match="share"):
        m.row_noise(meta, quiet)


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


# ---- the README's table: the worst corner, whatever the order of the records -------------

from kowgain import readme_table as rt


@pytest.mark.parametrize("name", ["values_two_corners.csv", "values_two_corners_reversed.csv"])
def test_readme_table_picks_the_worst_corner_in_both_orders(name):
    rows = rt.read_values(CASES / name)
    assert rt.worst({"max": 0.5}, rows["inl_g1"]) == ("0.019", "ff_hot")
    assert rt.worst({"min": 60}, rows["pm_ctia"]) == ("67", "ff_hot")
    assert rt.worst({"max": 1.0, "statistic": "sigma"}, rows["offset_dark"]) == \
        ("0.75 (sigma of 20 samples)", "ff_hot")
    text, corners = rt.worst({"min": 4.95, "max": 5.05}, rows["gain5_cal"])
    assert text == "4.994 to 5.002 (2 runs)" and corners == "ff_hot, tt"


def test_readme_table_fails_on_a_missing_values_file(tmp_path):
    with pytest.raises(SystemExit):
        rt.read_values(tmp_path / "values.csv")


def test_readme_table_names_the_view():
    from kowgain import readme_table
    assert readme_table.view({"figure": "model.dr_g1_db"}, {"schematic"}).startswith("model")
    assert readme_table.view({"figure": "flow.hold_slack_ns"}, {"configured"}).startswith("stock")
    assert readme_table.view({"figure": "logic.failures"}, {"configured"}).startswith("model")
    assert readme_table.view({"figure": "logic.reset_unknowns"}, {"configured"}).startswith("RTL")
    assert readme_table.view({"figure": "inl.inl_pct"}, {"schematic"}) == "transistors, schematic"
