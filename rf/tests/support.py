import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "rf"


def run_ngspice(deck, folder, outputs, edit=None):
    """Run a deck of tests/cases/rf in a folder and return the paths of the files it must write."""
    text = (CASES / deck).read_text()
    if edit:
        text = edit(text)
    (folder / deck).write_text(text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    paths = [folder / name for name in outputs]
    for path in paths:
        assert path.is_file() and path.stat().st_size > 0, f"{deck} wrote no {path.name}\n{result.stdout}"
    return paths


def run_script(module, directory, *arguments):
    """Run a post script with SIGNOFF_DIR set, from the project root."""
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, "-m", module, *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def copy(source, folder, name):
    shutil.copyfile(source, folder / name)
    return folder / name
