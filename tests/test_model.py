"""Tests of kowgain.model (the chain model's bench) on inputs with known answers.

The fits get readings made here from stated equations (each test names its answer); the
model's Icarus bench runs on tests/cases/model_params_known.svh; the deck expansion on the
made-up tree tests/cases/model_expand/; the noise terms on the noise bench's test case
(tests/cases/noise_*, see tests/test_measure.py)."""
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kowgain import measure
from kowgain import model as md

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


# ---- polynomial fit -------------------------------------------------------------------------

def test_polyfit_recovers_a_cubic():
    x = [0.1 * k for k in range(9)]
    y = [0.5 + 5.0 * v - 0.3 * v * v + 0.02 * v ** 3 for v in x]
    coef, rms, worst = md.polyfit(x, y, 3)
    assert coef == pytest.approx([0.5, 5.0, -0.3, 0.02], abs=1e-9)
    assert rms < 1e-12 and worst < 1e-12


def test_polyfit_refuses_short_or_bad_input():
    with pytest.raises(md.ModelError):
        md.polyfit([0.0, 1.0, 2.0], [0.0, 1.0, 4.0], 2)      # no point left over
    with pytest.raises(md.ModelError):
        md.polyfit([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, float("nan"), 9.0], 2)
    with pytest.raises(md.ModelError):
        md.polyfit([1.0, 1.0, 1.0, 1.0], [0.0, 1.0, 2.0, 3.0], 1)


# ---- the gain stage's fit -------------------------------------------------------------------

def gs_readings(a, w, c2, c3, vos, drift=0.0, vcol0=2.2, codes=md.GS_CODES_TRIM):
    """model_gs.sp's readings for a gain stage with 1/G = a[g] + sum_b w[g][b] bit_b, OUT
    drifting by drift (V/s) after each auto-zero, at the trim codes codes."""
    sch = md.gs_schedule(3.3, codes)
    figs = {}
    t_az = {}
    for name, t, g, code, x in sch["reads"]:
        seg = name.split("_")[0]
        t_az.setdefault(seg, t - md.T_WAIT + md.T_READ)   # the first reading: p0
        gain = 1 / (a[g] + sum(w[g][b] for b in range(5) if (code >> b) & 1))
        figs[f"gs_col_{name}"] = vcol0 - x
        figs[f"gs_out_{name}"] = (vos[g] + gain * x * (1 + c2[g] * x + c3[g] * x * x)
                                  + drift * (t - t_az[seg]))
    return figs, sch


# unequal bits, as drawn: bit 4 a main unit (16 u), bits 0-3 small ones with more edge
W = {5: [6.8e-4, 1.34e-3, 2.66e-3, 5.3e-3, 1.045e-2], 1: [1.12e-3, 2.2e-3, 4.4e-3, 8.8e-3, 1.74e-2]}
A = {5: 0.1901, 1: 0.9838}


def inv_gain(fit, g, code):
    p = fit[g]
    return p["A"] + p["B"] * code + sum(p["D"][b] for b in range(5) if (code >> b) & 1)


def test_gainstage_fit_known_answer():
    c2 = {5: 0.02, 1: -0.004}
    c3 = {5: -0.05, 1: 0.002}
    vos = {5: 0.53, 1: 0.54}
    figs, sch = gs_readings(A, W, c2, c3, vos)
    fit = md.fit_gainstage(figs, sch)
    for g in (5, 1):
        assert fit[g]["A"] == pytest.approx(A[g], rel=1e-6)
        for code in (0, 1, 5, 16, 17, 30, 31):
            want = A[g] + sum(W[g][b] for b in range(5) if (code >> b) & 1)
            assert inv_gain(fit, g, code) == pytest.approx(want, rel=1e-6), (g, code)
        assert fit[g]["trim31_pct"] == pytest.approx(0.0, abs=1e-4)
        assert fit[g]["C2"] == pytest.approx(c2[g], abs=1e-6)
        assert fit[g]["C3"] == pytest.approx(c3[g], abs=1e-5)
        assert fit[g]["VOS_OUT"] == pytest.approx(vos[g], abs=1e-9)
        assert fit[g]["G16"] == pytest.approx(1 / (A[g] + W[g][4]), rel=1e-6)
    # bit 4 is 16 units: B near its weight / 16, and its own departure D_4 small
    assert fit[5]["B"] == pytest.approx(W[5][4] / 16, rel=0.05)


def test_gainstage_fit_sign_of_the_trim():
    # more code, more feedback, less gain: B positive; the other way round it comes out negative
    for sign in (1, -1):
        w = {g: [sign * v for v in W[g]] for g in (5, 1)}
        figs, sch = gs_readings(A, w, {5: 0, 1: 0}, {5: 0, 1: 0}, {5: 0.53, 1: 0.54})
        fit = md.fit_gainstage(figs, sch)
        assert (fit[5]["B"] > 0) == (sign > 0)
        assert (fit[5]["G0"] > fit[5]["G31"]) == (sign > 0)


def test_gainstage_drift_estimate():
    figs, sch = gs_readings(A, W, {5: 0, 1: 0}, {5: 0, 1: 0}, {5: 0.53, 1: 0.54}, drift=5.0)
    fit = md.fit_gainstage(figs, sch)
    assert fit[5]["drift"] == pytest.approx(5.0, rel=0.01)
    assert fit[1]["drift"] == pytest.approx(5.0, rel=0.01)


def test_gainstage_fit_code16_alone_is_the_ratio_trim():
    # code 16 alone at a gain (gain 1 in the CI bench): the model's 1/G at code 16 is the
    # measured one, and the trim about it the capacitor ratio (F + k)/(F + 16), F = 304 u at
    # gain 5 and 944 u at gain 1
    c2 = {5: 0.02, 1: -0.004}
    c3 = {5: -0.05, 1: 0.002}
    vos = {5: 0.53, 1: 0.54}
    figs, sch = gs_readings(A, W, c2, c3, vos, codes={5: (16,), 1: (16,)})
    assert {code for *_, code, _ in sch["reads"]} == {16}
    fit = md.fit_gainstage(figs, sch)
    for g, f in ((5, 304), (1, 944)):
        g16 = 1 / (A[g] + W[g][4])
        assert fit[g]["trim"] == "ratio"
        assert fit[g]["G16"] == pytest.approx(g16, rel=1e-6)
        assert inv_gain(fit, g, 16) == pytest.approx(1 / g16, rel=1e-9)
        assert inv_gain(fit, g, 0) == pytest.approx(f / (f + 16) / g16, rel=1e-9)
        assert inv_gain(fit, g, 31) == pytest.approx((f + 31) / (f + 16) / g16, rel=1e-9)
        assert fit[g]["D"] == [0.0] * 5
        assert fit[g]["C2"] == pytest.approx(c2[g], abs=1e-6)
        assert fit[g]["VOS_OUT"] == pytest.approx(vos[g], abs=1e-9)
    # the trim's own figures are printed only where it was measured
    lines = md.gs_figure_lines(fit[5], 5)
    assert any(l.startswith("gs_g5_code16 = ") for l in lines)
    assert not any(l.startswith(("gs_g5_code0 ", "gs_a5 ", "gs_d5_bit", "gs_trim31")) for l in lines)
    full, sch_full = gs_readings(A, W, c2, c3, vos)
    lines = md.gs_figure_lines(md.fit_gainstage(full, sch_full)[5], 5)
    assert any(l.startswith("gs_g5_code0 = ") for l in lines)
    assert any(l.startswith("gs_trim31_resid_g5_pct = ") for l in lines)


def test_gainstage_ci_deck_keeps_gain5_trim_and_gain1_code16():
    # the CI deck: gain 5 at every trim code (measured), then gain 1 at code 16 alone, on the
    # full deck's timeline up to the end of gain 1's staircase; code 16 fits as in the full deck
    args = (A, W, {5: 0.02, 1: -0.004}, {5: -0.05, 1: 0.002}, {5: 0.53, 1: 0.54})
    figs_ci, sch_ci = gs_readings(*args, codes=md.GS_CODES_CI)
    figs_full, sch_full = gs_readings(*args)
    assert sch_ci["reads"] == sch_full["reads"][:len(sch_ci["reads"])]
    assert {(g, code) for _, _, g, code, _ in sch_ci["reads"]} == \
        {(5, c) for c in md.CODES_TRIM} | {(1, 16)}
    ci = md.fit_gainstage(figs_ci, sch_ci)
    full = md.fit_gainstage(figs_full, sch_full)
    assert ci[5]["trim"] == "measured" and ci[1]["trim"] == "ratio"
    for key in ("A", "B", "G0", "G31", "trim31_pct"):
        assert ci[5][key] == pytest.approx(full[5][key], rel=1e-12), key
    for g in (5, 1):
        for key in ("G16", "C2", "C3", "VOS_OUT"):
            assert ci[g][key] == pytest.approx(full[g][key], rel=1e-12), (g, key)
        assert inv_gain(ci, g, 16) == pytest.approx(inv_gain(full, g, 16), rel=1e-9)


def test_gainstage_schedule_and_fit_refuse_other_code_sets():
    with pytest.raises(md.ModelError):
        md.gs_schedule(3.3, {5: (0, 16), 1: (16,)})   # code 16 (the staircase) must come first
    with pytest.raises(md.ModelError):
        md.gs_schedule(3.3, {5: (16, 0, 0), 1: (16,)})
    with pytest.raises(md.ModelError):
        md.gs_schedule(3.3, {5: (16,)})               # both gains
    figs, sch = gs_readings(A, W, {5: 0, 1: 0}, {5: 0, 1: 0}, {5: 0.5, 1: 0.5},
                            codes={5: (16, 0), 1: (16,)})
    with pytest.raises(md.ModelError):
        md.fit_gainstage(figs, sch)          # neither 16 alone nor every trim code


def test_gainstage_fit_missing_reading_fails():
    figs, sch = gs_readings(A, W, {5: 0, 1: 0}, {5: 0, 1: 0}, {5: 0.5, 1: 0.5})
    del figs["gs_out_s1_p1"]
    with pytest.raises(KeyError):
        md.fit_gainstage(figs, sch)


# ---- the rest of the chain's fit ------------------------------------------------------------

REST = {"VIN0": 0.53, "SF0": 1.266, "GSF": 0.992, "SF2": 0.004, "S0": 0.0006, "K": 0.747,
        "K2": 0.002, "T0": 0.0079, "GCT": 1.011, "T2": -0.0015}


def rest_readings(p, vref=1.2, unsettled=-0.0018):
    figs = {}
    for k, d in enumerate(md.REST_POINTS):
        f1 = p["SF0"] + p["GSF"] * d + p["SF2"] * d * d
        e = f1 - p["SF0"]
        s = p["S0"] + p["K"] * e + p["K2"] * e * e
        dv = p["T0"] + p["GCT"] * s + p["T2"] * s * s
        vals = {"o0": p["VIN0"] + unsettled, "o1": p["VIN0"] + d,
                "f0": p["SF0"] + p["GSF"] * unsettled, "f1": f1, "sh": vref + s, "vr": vref,
                "vo": vref - dv}
        for q, v in vals.items():
            figs[f"rest_{q}_{k}"] = v
    return figs


def test_rest_fit_known_answer():
    fit = md.fit_rest(rest_readings(REST))
    for key, value in REST.items():
        assert fit[key] == pytest.approx(value, rel=1e-6, abs=1e-9), key


def test_rest_fit_refuses_a_swapped_sign():
    # VOUT moving up with the signal (a swapped sign) gives a negative bus gain: refused
    p = dict(REST, GCT=-1.011)
    with pytest.raises(md.ModelError):
        md.fit_rest(rest_readings(p))


def test_parse_figures_twice_or_nan_fails():
    with pytest.raises(md.ModelError):
        md.parse_figures((CASES / "model_rest_garbled.log").read_text(), "case", "rest_")
    with pytest.raises(md.ModelError):
        md.parse_figures("rest_o0_0 = nan\n", "case", "rest_")
    # meas's own lines (another prefix) are not read
    assert md.parse_figures("o0  =  1.0\nrest_x = 2\n", "case", "rest_") == {"rest_x": 2.0}


# ---- decks ----------------------------------------------------------------------------------

def test_expand_drops_leaves_and_inlines_parents():
    root = CASES / "model_expand"
    lines = md.expand(root / "benches/deck.sp", root)
    text = "\n".join(lines)
    assert "LEAF_LINE_MUST_NOT_APPEAR" not in text
    assert ".subckt parent A B" in text and "XP a b parent" in text
    assert not any(md.INCLUDE_RE.match(l) for l in lines)
    with pytest.raises(md.ModelError):
        md.expand(root / "benches/broken.sp", root)


def test_rest_subckt_from_the_project_cells():
    lines = md.rest_subckt()
    assert lines[0].startswith(".subckt kowgain_rest COL ")
    assert any(l.startswith("XSF COL SFO") for l in lines)
    assert any(l.startswith("XCDS SFO BUS") for l in lines)
    assert not any(l.split() and l.split()[0].upper() in ("XCOL", "XDIV") for l in lines)
    assert sum(1 for l in lines if l.upper().startswith("XIDL")) == 14
    assert lines[-1] == ".ends kowgain_rest"


def test_noise_deck_is_the_noise_bench():
    env = {"corner": "tt", "header": "/h.spice", "netlist": "/n.spice"}
    lines = md.deck_noise(env)
    assert lines[1] == ".include /h.spice" and lines[2] == ".include /n.spice"
    assert not any("cells/pixel3t.spice" in l and l.lower().startswith(".include") for l in lines)
    assert any(l.strip().startswith("noise v(xdut.xcol.xcds.s) VPD") for l in lines)
    assert lines[-1] == ".end"


# ---- noise terms ----------------------------------------------------------------------------

def test_noise_terms_of_the_noise_case(tmp_path):
    for name in ("noise_meta.txt", "noise_p1_g5.raw", "noise_p2_g5.raw", "noise_p1_g1.raw",
                 "noise_p2_g1.raw", "noise_p3.raw", "noise_p4.raw"):
        src = CASES / (name + ".txt" if name.endswith(".raw") else name)
        shutil.copy(src, tmp_path / name)
    terms = md.noise_terms(tmp_path)
    assert 1e6 * measure.noise_sum(terms[1]) == pytest.approx(229.810, abs=0.01)
    assert 1e6 * measure.noise_sum(terms[5]) == pytest.approx(166.926, abs=0.01)
    assert 1e6 * terms[1]["ctia_amp"] == pytest.approx(100.0, abs=0.01)
    (tmp_path / "noise_p4.raw").unlink()
    with pytest.raises(measure.MeasureError):
        md.noise_terms(tmp_path)


# ---- the model in Icarus --------------------------------------------------------------------

def test_model_bench_known_chain(tmp_path):
    shutil.copy(CASES / "model_params_known.svh", tmp_path / "model_params.svh")
    f = md.run_model(tmp_path)
    assert f["agree_dvout_v"] == pytest.approx(0.002 + 0.75 * 5 * 0.16, abs=1e-7)
    assert f["conv_fs_g5"] == pytest.approx(0.602 / 0.16, rel=1e-6)
    assert f["conv_fs_g1"] == pytest.approx((0.002 + 0.75 * 0.8 * 1.08) / 0.8, rel=1e-6)
    assert f["gain_chain_small_g5"] == pytest.approx(3.75, rel=1e-6)
    assert f["gain_stage_g5_code0"] == pytest.approx(1 / 0.19, rel=1e-6)
    assert f["gain_stage_g5_code31"] == pytest.approx(1 / (0.19 + 31 * 6.25e-4 + 1e-3), rel=1e-6)
    assert f["gain_stage_g5_code16"] == pytest.approx(5.0, rel=1e-6)
    assert f["vn_g1_uv"] == pytest.approx(500.0, rel=1e-6)
    assert f["vn_g5_uv"] == pytest.approx(50.0, rel=1e-6)
    assert f["dr_g1_db"] == pytest.approx(20 * math.log10(0.8 / 500e-6), abs=1e-3)
    assert f["dr_g5_db"] == pytest.approx(20 * math.log10(0.16 / 50e-6), abs=1e-3)
    # gain 1's bow 0.75 x (1 + 0.1 x) over 0.8 V: endpoint INL 0.012 / 0.648 = 1.852 % FS
    inl = md.transfer_inl(tmp_path)
    assert inl[1] == pytest.approx(100 * 0.012 / 0.648, abs=0.01)
    assert inl[5] == pytest.approx(0.0, abs=1e-4)
    rows = md.read_csv(tmp_path / "model_noise.csv", "term,g1_uv,g5_uv")
    assert rows[-1] == ["total", "500.0000", "50.0000"]
    assert len(md.read_csv(tmp_path / "model_dr.csv", "gain,signal_v,snr_db")) == 82


def test_model_bench_without_parameters_fails(tmp_path):
    with pytest.raises(md.ModelError):
        md.run_model(tmp_path)
    (tmp_path / "model_params.svh").write_text("`define KOWGAIN_CHAIN_PARAMS .A5(\n")
    with pytest.raises(md.ModelError):
        md.run_model(tmp_path)


def test_svh_refuses_a_parameter_that_is_not_finite():
    gs = {g: {"A": 0.19, "B": 6e-4, "D": [0.0] * 5, "C2": 0, "C3": 0, "VOS_OUT": 0.5}
          for g in (1, 5)}
    rest = dict(REST, T0=float("nan"))
    noise = {g: {t: 1e-5 for t in md.NOISE_TERMS} for g in (1, 5)}
    row = {"row_col_ref": 2.2, "row_col_sm": 2.04}
    with pytest.raises(md.ModelError):
        md.svh_text(gs, rest, noise, row, 2.2, "tt")


def test_csv_with_another_header_fails(tmp_path):
    (tmp_path / "model_dr.csv").write_text("gain,signal,snr\n1,0.1,50\n")
    with pytest.raises(md.ModelError):
        md.read_csv(tmp_path / "model_dr.csv", "gain,signal_v,snr_db")


def test_bench_outside_signoff_fails(tmp_path):
    env = {"PATH": "/usr/bin:/bin:/usr/local/bin"}
    res = subprocess.run([sys.executable, "-m", "kowgain.model"], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    assert res.returncode == 1
    assert res.stdout == ""
    assert "SIGNOFF_DIR" in res.stderr


def test_linearity_record_of_the_known_chain(tmp_path):
    run = tmp_path / "runs" / "tt" / "spec" / "model" / "tt"
    run.mkdir(parents=True)
    text = (CASES / "model_params_known.svh").read_text()
    (run / "model_params.svh").write_text("// generated by kowgain.model at corner tt: test\n" + text)
    doc = md.linearity([run], tmp_path / "lin")
    line = [l for l in doc.splitlines() if l.startswith("| tt |")][0].split("|")
    # gain 1's bow 0.75 x (1 + 0.1 x): 1.852 % FS; gain 5 straight
    assert float(line[2]) == pytest.approx(100 * 0.012 / 0.648, abs=0.002)
    assert float(line[3]) == pytest.approx(0.0, abs=1e-3)
    assert "Generated by `make linearity`" in doc
    (run / "model_params.svh").write_text(text)   # no corner in its first line
    with pytest.raises(md.ModelError):
        md.linearity([run], tmp_path / "lin2")


def test_ngspice_log_lines_that_are_fatal():
    fatal = ["Warning: source stepping failed", "Note: Transient op started",
             "Error: no such vector v(xdut.bus)", "doAnalyses: TRAN:  Timestep too small",
             "run simulation(s) aborted"]
    benign = ["Warning: singular matrix:  check node xdut.xdiv.n3",
              "Warning: Dynamic gmin stepping failed", "Note: Dynamic gmin stepping completed"]
    assert all(md.BAD_RE.search(l) for l in fatal)
    assert not any(md.BAD_RE.search(l) for l in benign)
