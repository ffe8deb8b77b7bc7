# ============================================================================
# test_cases.py: committed cases against their generator
# ============================================================================
import json
import subprocess
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("name", ["crossings.json", "ripple.json", "sine.json"])
def test_cases_are_generated(tmp_path, name):
    copy = tmp_path / "cases"
    copy.mkdir()
    (copy / "generate.py").write_text((CASES / "generate.py").read_text())
    subprocess.run([sys.executable, str(copy / "generate.py")], check=True)
    assert json.loads((copy / name).read_text()) == json.loads((CASES / name).read_text())
