"""Tests of kowgain.group_rest: the committed group of the group bench is what the generator
writes from cells/kowgain.spice, and the generator refuses a group it does not recognise."""
import pytest

from kowgain import group_rest as gr


def test_committed_file_is_generated():
    assert gr.TARGET.read_text() == gr.generate(gr.SOURCE.read_text())


def test_only_columns_2_to_15_reduced():
    out = gr.generate(gr.SOURCE.read_text())
    lines = out.splitlines()
    ends = [l for l in lines if l.startswith("+ C") and l.split()[1].endswith("_T4_L")]
    kinds = {int(l.split()[1][1:].split("_")[0]): l.split()[-1] for l in ends}
    assert kinds[1] == "column" and kinds[16] == "column"
    assert all(kinds[k] == "column_rest" for k in range(2, 16))


def test_everything_else_copied():
    src = gr.SOURCE.read_text().splitlines()
    out = gr.generate(gr.SOURCE.read_text()).splitlines()
    changed = [l for l in src if l not in out]
    # only the subckt line, its end and the fourteen reduced instances' last lines differ
    assert len(changed) == 2 + 14


def test_refuses_unknown_group():
    text = gr.SOURCE.read_text().replace(" column\n", " columnx\n")
    with pytest.raises(ValueError):
        gr.generate(text)
