import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
METAL_TEXT = {68, 69, 70, 71}

# each drawn block and the ports that its schematic gives
PORTS = {
    "brosca_ota": ("inp", "inn", "out", "vbn", "vbnc", "vbpc", "vdd", "vss"),
    "brosca_bias": ("iref", "vbn", "vbnc", "vbpc", "pd", "vdd", "vss"),
    "brosca_tg": ("a", "b", "en", "vdd", "vss"),
    "brosca_inv": ("a", "y", "vdd", "vss"),
    "brosca_caparray": ("vm", "cs", "cf", "comp", "vss"),
}


def schematic_ports(cell):
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            return tuple(words[2:])
    raise AssertionError(f"no .subckt {cell} in cells/{cell}.spice")


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_layout_labels_every_port_on_metal(tmp_path, cell):
    path = tmp_path / f"{cell}.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / f"{cell}.py"), "-o", str(path)], check=True)
    top = gdstk.read_gds(str(path)).top_level()
    assert [found.name for found in top] == [cell]
    labelled = {label.text for label in top[0].labels if label.layer in METAL_TEXT}
    assert labelled == set(PORTS[cell])
    assert schematic_ports(cell) == PORTS[cell]
