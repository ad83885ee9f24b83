import os
import subprocess
import sys
from pathlib import Path
import shutil

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def run_post(tmp_path):
    def run(bench, case=None, remove=(), **settings):
        run_dir = tmp_path / "run"
        run_dir.mkdir(exist_ok=True)
        if case is not None:
            for path in (CASES / case).iterdir():
                shutil.copy(path, run_dir / path.name)
        for name in remove:
            (run_dir / name).unlink()

        env = {key: value for key, value in os.environ.items()
               if not key.startswith("SIGNOFF_")}
        env.update(SIGNOFF_DIR=str(run_dir), SIGNOFF_CORNER="tt",
                   SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27")
        for key, value in settings.items():
            if value is None:
                env.pop(key, None)
            else:
                env[key] = value

        result = subprocess.run([sys.executable, "-m", "arete_ref.post", bench],
                                cwd=ROOT, env=env, capture_output=True, text=True)
        return result

    return run
