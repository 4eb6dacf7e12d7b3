import os
import re
from pathlib import Path

import pytest

from birch_lattice import tech

PURPOSES = {tech.DRAWING: "drawing", tech.PIN: "pin", tech.TEXT: "text"}


def kit_layers():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    properties = root / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not properties.is_file():
        pytest.fail(f"the kit's layer properties are missing: {properties}")
    text = properties.read_text()
    pairs = re.findall(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)", text)
    if not pairs:
        pytest.fail(f"no layer names could be read from {properties}")
    return {name: (int(number), int(datatype)) for name, number, datatype in pairs}


def test_layer_map_agrees_with_the_kit():
    kit = kit_layers()
    for layer in tech.LAYERS.values():
        for purpose in layer.purposes:
            key = f"{layer.name}.{PURPOSES[purpose]}"
            assert kit.get(key) == (layer.number, purpose), key


def test_unknown_layer_and_purpose():
    with pytest.raises(ValueError):
        tech.layer("nokit_metal")
    with pytest.raises(ValueError):
        tech.layer("Cont").pin
    with pytest.raises(ValueError):
        tech.layer("Activ").text


def test_grid():
    assert tech.on_grid(0.13) and tech.on_grid(2.4)
    assert not tech.on_grid(0.1325)
    assert tech.snap(0.1324) == 0.13
    assert tech.snap(0.1326) == 0.135
