# ----------------------------------------------------------------------------
# test_generated.py  committed netlists match their generators
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

GENERATED = [
    ("scripts/gen_pass_device.py", ["cells/pass_device.spice"]),
    ("scripts/gen_divider.py", ["cells/divider.spice"]),
]


@pytest.mark.parametrize("script, outputs", GENERATED)
def test_cell_matches_generator(tmp_path, script, outputs):
    target = tmp_path / Path(outputs[0]).name
    subprocess.run([sys.executable, str(ROOT / script), str(target)], check=True)
    assert target.read_text() == (ROOT / outputs[0]).read_text()

