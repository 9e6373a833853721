import shutil
import subprocess
import sys
from pathlib import Path

import pytest

# let plain `pytest tests` import brosca from the checkout
ROOT = str(Path(__file__).resolve().parent.parent)
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

CASES = Path(ROOT) / "tests" / "cases"


@pytest.fixture(scope="session")
def raw_cases(tmp_path_factory):
    """A folder with rc_bin.raw, rc_ascii.raw and rc_batch.raw, made by ngspice from the decks in tests/cases."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH, so the raw-file cases cannot be made"
    folder = tmp_path_factory.mktemp("raw_cases")
    for deck in ("rc.sp", "rc_batch.sp"):
        shutil.copy(CASES / deck, folder)
    for command in ([ngspice, "-b", "rc.sp"], [ngspice, "-b", "-r", "rc_batch.raw", "rc_batch.sp"]):
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120)
        assert result.returncode == 0, result.stdout + result.stderr
    return folder
