"""Tests of kowgain.datasheet on inputs with known answers (tests/cases/datasheet/, tests/cases/model/)."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kowgain import datasheet as ds

CASES = Path(__file__).parent / "cases"
DS = CASES / "datasheet"
ROOT = Path(__file__).parent.parent


def gen(spec_dir, tmp_path, pending="pending", plots=False, **kw):
    return ds.generate(spec_dir, tmp_path / "doc", ROOT, DS / "limits.toml", DS / "kowgain.toml",
                       DS / pending, command="test", plots=plots, **kw)


def copy_spec(tmp_path):
    dst = tmp_path / "spec"
    shutil.copytree(DS / "spec", dst)
    return dst


def row_line(text, name):
    return next(l for l in text.splitlines() if l.startswith(f"| {name} |"))


# ---- statistics ----------------------------------------------------------------------------------

def test_chi2_quantiles_of_known_tables():
    # chi-square tables: 2.5 % quantile 8.907 at 19 dof, 1.690 at 7; 97.5 % 32.852 at 19;
    # 5 % quantile 10.117 at 19 dof, 0.1026 at 2
    assert ds.chi2_quantile(0.025, 19) == pytest.approx(8.9065, abs=1e-3)
    assert ds.chi2_quantile(0.025, 7) == pytest.approx(1.6899, abs=1e-3)
    assert ds.chi2_quantile(0.975, 19) == pytest.approx(32.852, abs=1e-2)
    assert ds.chi2_quantile(0.05, 19) == pytest.approx(10.117, abs=1e-2)
    assert ds.chi2_quantile(0.05, 2) == pytest.approx(0.1026, abs=1e-3)


def test_sigma_upper_bound_of_20_and_3_samples():
    # sqrt(19 / 8.9065) = 1.4606; sqrt(2 / 0.050636) = 6.285
    assert ds.sigma_upper_95(0.5, 20) == pytest.approx(0.5 * 1.3704, rel=1e-3)
    assert ds.sigma_upper_95(0.5, 3) == pytest.approx(0.5 * 4.415, rel=1e-3)
    with pytest.raises(ds.DatasheetError):
        ds.sigma_upper_95(0.5, 1)


# ---- reading -------------------------------------------------------------------------------------

def test_where_forms():
    assert ds.parse_where("tt") == ("tt", None, None)
    assert ds.parse_where("ff_hot sample 7") == ("ff_hot", 7, None)
    assert ds.parse_where("ss_hot, sigma of 20 samples") == ("ss_hot", None, 20)
    for bad in ("", "tt sample", "tt, sigma of samples", "tt sample x", "tt; sample 1"):
        with pytest.raises(ds.DatasheetError):
            ds.parse_where(bad)


def test_figures_from_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ia                  =  -5.69e-04 from=  1e-06\nidd_ma = 0.569\nnote = text here\n")
    assert ds.read_figures(log) == {"idd_ma": 0.569}
    log.write_text("idd_ma = 0.569\nidd_ma = 0.570\n")
    with pytest.raises(ds.DatasheetError):
        ds.read_figures(log)
    log.write_text("idd_ma = nan\n")
    with pytest.raises(ds.DatasheetError):
        ds.read_figures(log)
    log.write_text("trim_code = abc\n")
    with pytest.raises(ds.DatasheetError):
        ds.read_figures(log)
    with pytest.raises(ds.DatasheetError):
        ds.read_figures(tmp_path / "missing.log")


def test_values_garbled_or_missing(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text("row,where,value,unit,netlist\ninl_g1,tt,abc,% FS,schematic\n")
    with pytest.raises(ds.DatasheetError):
        ds.read_values(p)
    p.write_text("row,where,value,unit\ninl_g1,tt,0.1,% FS\n")
    with pytest.raises(ds.DatasheetError):
        ds.read_values(p)
    p.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(ds.DatasheetError):
        ds.read_values(p)
    with pytest.raises(ds.DatasheetError):
        ds.read_values(tmp_path / "none.csv")


def test_model_curves_read_and_refused(tmp_path):
    m = ds.read_model(CASES / "model" / "tt")
    total = next(r for r in m["noise"] if r["term"] == "total")
    assert (total["g1_uv"], total["g5_uv"]) == (320.0, 90.0)
    g5 = [r for r in m["transfer"] if r["gain"] == 5.0]
    assert max(r["dvout_v"] for r in g5) == pytest.approx(0.6)
    d = tmp_path / "tt"
    shutil.copytree(CASES / "model" / "tt", d)
    (d / "model_noise.csv").write_text("term,g1_uv,g5_uv\nfront_end,1,2\n")
    with pytest.raises(ds.DatasheetError):           # no 'total' row
        ds.read_model(d)
    (d / "model_noise.csv").write_text("term,g1,g5\ntotal,1,2\n")
    with pytest.raises(ds.DatasheetError):           # wrong header
        ds.read_model(d)
    shutil.copy(CASES / "model" / "tt" / "model_noise.csv", d)
    (d / "model_dr.csv").write_text("gain,signal_v,snr_db\n1,0.8,68\n")
    with pytest.raises(ds.DatasheetError):           # gain 5 missing
        ds.read_model(d)


# ---- picking the worst ---------------------------------------------------------------------------

def recs(*vals):
    return [dict(corner=c, sample=None, n=None, value=v, unit="", netlist="schematic")
            for c, v in zip(("tt", "ff_hot"), vals)]


@pytest.mark.parametrize("spec,vals,worst", [
    ({"name": "a", "max": 1.0}, (0.3, 0.6), 0.6),
    ({"name": "a", "max": 1.0}, (0.6, 0.3), 0.6),
    ({"name": "a", "min": 60}, (76.0, 67.0), 67.0),
    ({"name": "a", "min": 60}, (67.0, 76.0), 67.0),
    # bounded both ways: the nearer bound decides (4.96 is 0.01 from 4.95; 5.03 0.02 from 5.05)
    ({"name": "a", "min": 4.95, "max": 5.05}, (4.96, 5.03), 4.96),
    ({"name": "a", "min": 4.95, "max": 5.05}, (5.03, 4.96), 4.96),
    ({"name": "a", "min": 4.95, "max": 5.05}, (5.04, 4.97), 5.04),
    ({"name": "a"}, (-0.37, 0.2), -0.37),
    ({"name": "a"}, (0.2, -0.37), -0.37),
])
def test_worst_in_both_orders(spec, vals, worst):
    s = ds.summarise_row(spec, recs(*vals), ["tt", "ff_hot"])
    assert s["worst"]["value"] == worst


def test_a_corner_without_its_figure_fails():
    with pytest.raises(ds.DatasheetError):
        ds.summarise_row({"name": "a", "max": 1}, recs(0.3), ["tt", "ff_hot"])


def test_trim_range_and_step():
    assert ds.trim_gain(16) == pytest.approx(5.0)
    assert ds.trim_gain(0) == pytest.approx(1600 / 304)
    assert ds.trim_gain(31) == pytest.approx(1600 / 335)
    assert ds.trim_gain(15) > ds.trim_gain(16)       # a higher code is less gain
    with pytest.raises(ds.DatasheetError):
        ds.trim_gain(32)


def test_inl_curve_of_a_known_bow():
    rows = [r for r in (CASES / "inl_bow.txt").read_text().splitlines() if r and r[0] != "#"]
    pts = sorted([float(v) for v in r.split()] for r in rows)
    x = [p[0] for p in pts]
    y = [p[1] - p[2] for p in pts]
    assert max(abs(v) for v in ds.inl_deviation_pct(x, y)) == pytest.approx(0.5, rel=0.01)


# ---- the whole datasheet -------------------------------------------------------------------------

def test_datasheet_rows_and_sections(tmp_path):
    text = gen(DS / "spec", tmp_path)
    assert "0.06 at ff_hot" in row_line(text, "inl_g1")
    assert "4.96 at ff_hot sample 1" in row_line(text, "gain5_cal")
    assert "67 at ff_hot" in row_line(text, "pm_ctia")
    assert "| schematic |" in row_line(text, "pm_ctia")
    assert "extracted gainstage" in row_line(text, "noise_g5")
    assert "| model |" in row_line(text, "dr_g1")
    assert "66.5 at ff_hot" in row_line(text, "dr_g1_stretch (stretch)")
    # sigma 0.5 of 3 samples: 95 % upper bound 0.5 x 6.285
    assert "95 % upper 2.208" in row_line(text, "offset_dark")
    # noise: the printed totals, and the 13th term (ctia_co) at ff_hot: 20 x 13 x 1.2 = 312
    assert "**600.0** | **720.0**" in text
    assert "| ctia (kT on CO and the bus) | 260.0 | 312.0 |" in text
    # supply: the blocks sum to the bench's 0.569 mA
    assert "**569.00**" in text and "+0.000" in text
    # calibration: codes over the samples
    assert "| tt | 2 | 14: 1, 15: 1 |" in text
    # sample 2 at tt: code 14, gain 5.030, err_precal -0.45 % -> 4.9775 at mid-code
    assert "2: k 14, 5.0300 (4.9775)" in text
    assert "G = 5.263 at k = 0, 5.000 at mid-code 16, 4.776 at k = 31" in text
    assert "other_part: a part not built yet" in text


def test_row_notes_on_the_function_and_memory_rows():
    notes = ds.row_notes(["inl_g1", "function_tt", "function", "memory"])
    assert len(notes) == 2
    assert notes[0].startswith("- function_tt, function: each is a single full-scale point with "
                               "the dark level included, not the conversion's slope.")
    assert "|(VREF - VOUT) / dCOL / (0.75 x gain) - 1|" in notes[0]
    assert notes[1].startswith("- memory: a neighbour driven to the follower's limit (a fully "
                               "discharged pixel) leaves more than 0.6 mV on the dark column at "
                               "gain 1 at ss_hot and at ff_hot")
    assert "the row bounds the bench's 1.5 V step only" in notes[1]
    assert ds.row_notes(["function"])[0].startswith("- function: each is a single full-scale")
    assert ds.row_notes(["inl_g1", "pm_ctia"]) == []


def test_notes_follow_the_rows_of_the_configuration(tmp_path):
    # the test configuration has the memory row and no function row
    text = gen(DS / "spec", tmp_path)
    assert "\n- memory: a neighbour driven to the follower's limit" in text
    assert "- function_tt" not in text and "- function:" not in text
    assert text.index("What each row judges") < text.index("- memory: a neighbour driven") < \
        text.index("## Noise by block")


def test_missing_model_is_an_error_unless_its_row_is_pending(tmp_path):
    spec = copy_spec(tmp_path)
    shutil.rmtree(spec / "model")
    # the model's rows have figures and are not pending: a missing model folder is an error
    with pytest.raises(ds.DatasheetError, match="model"):
        gen(spec, tmp_path)
    # pending, with no figures: listed as not run
    v = spec / "values.csv"
    v.write_text("".join(l for l in v.read_text().splitlines(True) if not l.startswith("dr_g1")))
    text = gen(spec, tmp_path, pending="pending_model")
    assert "- row dr_g1: the model bench is not built yet" in text
    assert "no model folder in the run" in text
    assert "not run (pending)" in row_line(text, "dr_g1")
    # a row with no figure that is not pending is an error
    with pytest.raises(ds.DatasheetError, match="dr_g1"):
        gen(spec, tmp_path, pending="pending")


def test_missing_or_garbled_bench_output_fails(tmp_path):
    spec = copy_spec(tmp_path)
    (spec / "noise" / "ff_hot" / "post.log").unlink()
    with pytest.raises(ds.DatasheetError, match="post.log"):
        gen(spec, tmp_path)
    spec = copy_spec(tmp_path / "b")
    log = spec / "noise" / "tt" / "post.log"
    log.write_text(log.read_text().replace("term_g1_bias_uv", "term_g1_bais_uv"))
    with pytest.raises(ds.DatasheetError):
        gen(spec, tmp_path)
    spec = copy_spec(tmp_path / "c")
    (spec / "inl" / "tt" / "cells.spice").unlink()
    with pytest.raises(ds.DatasheetError, match="cells.spice"):
        gen(spec, tmp_path)
    spec = copy_spec(tmp_path / "d")
    log = spec / "cal" / "tt_sample_2" / "run.log"
    log.write_text(log.read_text().replace("trim_code = 14", "trim_code = 40"))
    with pytest.raises(ds.DatasheetError, match="trim_code"):
        gen(spec, tmp_path)


def test_supply_blocks_that_do_not_add_up_fail(tmp_path):
    spec = copy_spec(tmp_path)
    log = spec / "supply_blocks" / "tt" / "run.log"
    # the blocks' sum twice the supply bench's total
    log.write_text(log.read_text().replace("idd_blocks_sum_ua = 569.000", "idd_blocks_sum_ua = 1138.000"))
    with pytest.raises(ds.DatasheetError, match="supply by block"):
        gen(spec, tmp_path)


def test_group_current_built_and_measured(tmp_path):
    md = gen(DS / "spec", tmp_path)
    assert row_line(md, "**group, built**").split("|")[2].strip() == "**1.769**"
    assert row_line(md, "group, measured (startup)").split("|")[2].strip() == "1.727"
    assert row_line(md, "per column, built").split("|")[2].strip() == "0.0800"


def test_group_current_needs_the_group_bench(tmp_path):
    spec = copy_spec(tmp_path)
    shutil.rmtree(spec / "startup")
    with pytest.raises(ds.DatasheetError, match="startup"):
        gen(spec, tmp_path)
    spec = copy_spec(tmp_path / "b")
    log = spec / "supply_blocks" / "tt" / "run.log"
    log.write_text(log.read_text().replace("idd_group_ua = 1769.000\n", ""))
    with pytest.raises(ds.DatasheetError, match="idd_group_ua"):
        gen(spec, tmp_path)


def test_plots_are_small_and_say_what_made_them(tmp_path):
    gen(DS / "spec", tmp_path, plots=True)
    from PIL import Image
    names = sorted(p.name for p in (tmp_path / "doc" / "plots").glob("*.png"))
    assert names == ["cal.png", "dr.png", "inl.png", "noise.png", "transfer.png"]
    for p in (tmp_path / "doc" / "plots").glob("*.png"):
        assert p.stat().st_size < 60_000
        img = Image.open(p)
        assert img.size == (640, 400)
        assert "kowgain/datasheet.py" in img.info["Comment"]


def test_command_exits_non_zero_on_a_missing_input(tmp_path):
    res = subprocess.run([sys.executable, "-m", "kowgain.datasheet", str(tmp_path / "none"),
                          "--out", str(tmp_path / "doc"), "--limits", str(DS / "limits.toml"),
                          "--project", str(DS / "kowgain.toml"), "--pending", str(DS / "pending")],
                         cwd=ROOT, capture_output=True, text=True)
    assert res.returncode == 1
    assert "values.csv" in res.stderr
    assert not (tmp_path / "doc" / "datasheet.md").exists()


def test_model_curves_from_elsewhere_are_marked_as_such(tmp_path):
    spec = copy_spec(tmp_path)
    shutil.rmtree(spec / "model")
    v = spec / "values.csv"
    v.write_text("".join(l for l in v.read_text().splitlines(True) if not l.startswith("dr_g1")))
    text = gen(spec, tmp_path, pending="pending_model", model_from=CASES / "model")
    assert "**Draft.**" in text and "not from a model run" in text
    assert "test input, not a model run" in text
    with pytest.raises(ds.DatasheetError):
        gen(spec, tmp_path, pending="pending_model", model_from=tmp_path / "no_model")


def test_checkout_path_is_inside_the_checkout(tmp_path):
    # the run is named by its path in the checkout, not by the machine's folder
    assert ds.checkout_path(CASES / "datasheet") == "tests/cases/datasheet"
    assert not ds.checkout_path(ROOT / "kowgain").startswith("/")


def test_checkout_path_outside_a_checkout_is_marked(tmp_path):
    assert ds.checkout_path(tmp_path) == f"{tmp_path} (in no git checkout)"


# ---- the group's rows, from their own configuration's run ----------------------------------------

GROUP = DS / "group"


def test_group_rows_join_the_table_from_their_own_run(tmp_path):
    text = gen(DS / "spec", tmp_path, group_dir=GROUP / "spec", group_project=GROUP / "group.toml")
    line = row_line(text, "gain5_cal_group")
    assert "| project |" in line and "4.994 at ff_hot" in line
    assert "group: cal_group/tt, group: cal_group/ff_hot" in line
    assert "0.007 at tt" in row_line(text, "cal_group_tap")
    assert "The group's calibration rows" in text


def test_group_rows_need_their_run_and_the_same_corners(tmp_path):
    with pytest.raises(ds.DatasheetError, match="--group"):
        gen(DS / "spec", tmp_path, group_project=GROUP / "group.toml")
    with pytest.raises(ds.DatasheetError, match="values.csv"):
        gen(DS / "spec", tmp_path, group_dir=tmp_path / "none", group_project=GROUP / "group.toml")
    one = tmp_path / "one_corner.toml"
    text = (GROUP / "group.toml").read_text()
    one.write_text(text.replace('name = "ff_hot"', 'name = "ss_hot"'))
    with pytest.raises(ds.DatasheetError, match="corners"):
        gen(DS / "spec", tmp_path, group_dir=GROUP / "spec", group_project=one)
