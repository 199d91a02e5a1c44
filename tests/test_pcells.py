# Loading the kit's PCells
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOAD = "from embgrid import tech; tech.load_pcells(); print('loaded')"


def load_with_temp(folder):
    environment = dict(os.environ, TMPDIR=str(folder))
    return subprocess.run([sys.executable, "-c", LOAD], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=300)


def test_pcells_load_beside_a_foreign_file_of_the_kit_name(tmp_path):
    print("the kit's PCells load although the shared temp folder holds a folder where the kit writes its module")
    # a folder of that name stands for another process's file, which the kit would overwrite and delete
    (tmp_path / "via_stack_code_pre.py").mkdir()
    found = load_with_temp(tmp_path)
    print(f"  exit {found.returncode}, {found.stdout.strip()}")
    assert found.returncode == 0, found.stderr[-2000:]
    assert found.stdout.strip().endswith("loaded")
    assert (tmp_path / "via_stack_code_pre.py").is_dir()
    assert not [path for path in tmp_path.iterdir() if path.name.startswith("embgrid_pcells_")]

