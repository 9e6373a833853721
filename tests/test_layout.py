import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
PORTS = ("inp", "inn", "out", "vbn", "vbnc", "vbpc", "vdd", "vss")


# layout script

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    path = tmp_path_factory.mktemp("layout") / "brosca_ota.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / "brosca_ota.py"), "-o", str(path)], check=True)
    return gdstk.read_gds(str(path))


def test_layout_labels_every_port_on_metal(drawn):
    top = drawn.top_level()
    assert [cell.name for cell in top] == ["brosca_ota"]
    metal_text = {68, 69, 70, 71}
    labelled = {label.text for label in top[0].labels if label.layer in metal_text}
    assert labelled == set(PORTS)
