"""Small helpers shared by the tests."""
import shutil
from pathlib import Path


def fresh_dir(d: Path) -> Path:
    """An empty folder for one test's output (under build/, safe under xdist)."""
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d
