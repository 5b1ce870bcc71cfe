"""The project's signoff configurations agree where they must: the group configuration
(signoff/kowgain_group.toml), which takes none of the locked rows, repeats the locked corners."""
import tomllib
from pathlib import Path

ROOT = Path(__file__).parent.parent


def load(rel):
    return tomllib.loads((ROOT / rel).read_text())


def test_group_configuration_has_the_locked_corners():
    assert load("signoff/kowgain_group.toml")["corner"] == \
        load("signoff/kowgain.limits.toml")["corner"]


def test_group_rows_are_only_in_the_group_configuration():
    group = {s["name"] for s in load("signoff/kowgain_group.toml")["spec"]}
    main = {s["name"] for s in load("signoff/kowgain.toml").get("spec", [])}
    assert group == {"gain5_cal_group", "cal_group_tap"}
    assert not group & main
