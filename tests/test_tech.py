"""The layer table and rule values against the kit's own DRC deck."""

import json
import re

import pytest

from alfscpaprims import tech

DRC = tech.kit_root() / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"


def kit_layers():
    text = (DRC / "layers_def.drc").read_text()
    found = {}
    for name, purpose, number, datatype in re.findall(
            r"^(\w+?)_(drw|pin)\s*=\s*get_polygons\((\d+),\s*(\d+)\)", text, re.M):
        found[(name.lower(), purpose)] = (int(number), int(datatype))
    return found


def kit_rules():
    rules = json.loads((DRC / "sg13g2_tech_default.json").read_text())["drc_rules"]
    return {key.lower(): value for key, value in rules.items()}


def test_kit_deck_is_readable():
    assert len(kit_layers()) > 30
    assert len(kit_rules()) > 100


@pytest.mark.parametrize("name", sorted(tech.LAYERS))
def test_layer_numbers(name):
    base, _, purpose = name.partition(".")
    if purpose == "text":
        assert tech.LAYERS[name] == (tech.LAYERS[base][0], 25)
        return
    key = (base.lower(), {"": "drw", "pin": "pin"}[purpose])
    assert tech.LAYERS[name] == kit_layers()[key]


@pytest.mark.parametrize("name", sorted(tech.RULES))
def test_rule_values(name):
    assert tech.on_grid(tech.RULES[name])
    key = name.replace(".", "_").lower()
    assert tech.RULES[name] == pytest.approx(kit_rules()[key])


def test_grid_helpers():
    assert tech.snap(1.2374) == 1.235
    assert tech.on_grid(3.37)
    assert not tech.on_grid(3.372)
    assert tech.um(3.37) == 3370


def test_missing_kit_is_an_error(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuntimeError):
        tech.kit_root()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(RuntimeError):
        tech.kit_root()
