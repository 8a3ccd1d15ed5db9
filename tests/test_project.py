"""The project itself: tools named when missing, references copied unchanged."""
import filecmp
import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_missing_tool_is_named(tmp_path):
    # a PATH with everything but ngspice
    bindir = tmp_path / "bin"
    bindir.mkdir()
    for t in ("magic", "netgen", "klayout", "make", "bash", "sh"):
        w = shutil.which(t)
        if w:
            (bindir / t).symlink_to(w)
    env = dict(os.environ, PATH=str(bindir))
    p = subprocess.run([shutil.which("make"), "-s", "tools"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert p.returncode != 0
    assert "'ngspice'" in p.stdout + p.stderr


def test_references_are_unchanged_copies():
    src = ROOT.parent / "shared" / "references"
    dst = ROOT / "docs" / "references"
    assert (dst / "INDEX.md").is_file()
    if src.is_dir():
        for f in src.iterdir():
            assert filecmp.cmp(f, dst / f.name, shallow=False), f.name
