"""The cases handed over under ../shared/cases are kept unchanged in
tests/fixtures/<case>/ (files taken from elsewhere) and each is run by a
test of this suite (a test file that names the case's folder)."""
from pathlib import Path

HERE = Path(__file__).resolve().parent
FIXTURES = HERE / "fixtures"
SHARED = HERE.parents[1] / "shared" / "cases"


def _files(d: Path) -> dict:
    return {p.relative_to(d): p.read_bytes() for p in sorted(d.rglob("*")) if p.is_file()}


def test_every_shared_case_is_here_unchanged():
    if not SHARED.is_dir():          # a clone without the shared folder: the copies stand alone
        return
    for case in sorted(p for p in SHARED.iterdir() if p.is_dir()):
        mine = FIXTURES / case.name
        assert mine.is_dir(), f"{case.name}: not in tests/fixtures"
        assert _files(mine) == _files(case), f"{case.name}: differs from {case}"


def test_every_case_is_run_by_a_test():
    cases = sorted(p.name for p in FIXTURES.iterdir() if p.is_dir() and p.name.startswith("c-"))
    assert len(cases) >= 3, cases
    sources = {p.name: p.read_text() for p in HERE.glob("test_*.py") if p.name != Path(__file__).name}
    for c in cases:
        users = [n for n, t in sources.items() if c in t]
        assert users, f"no test runs the case {c}"
