import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parent))


# logic netlist built once into a temporary folder
@pytest.fixture(scope="session")
def built(tmp_path_factory):
    build = tmp_path_factory.mktemp("logic")
    result = subprocess.run(["make", "-s", "-f", "mk/logic.mk", "netlist", f"LOGIC_BUILD={build}"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return build
