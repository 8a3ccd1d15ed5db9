"""Shared test set-up: the tools must be there (tests never skip), and the run
closes with a plain 'N passed, N failed' line.

With ``--spec-hold`` (``make test``, as CI runs it) the suite keeps its own
results (build/test-results, cleared first, unless UMTILE_RESULTS names
another folder), so that at its end the table is held on what this run
measured: ``umtile.signoff.ledger.post_extraction`` writes the
post_extraction row, then ``umtile.spec.hold`` holds every binding point
(pass, or stands at its figure in spec/open_points.yaml) and prints the rows
not yet met.  A failed hold fails the run and counts as one failed check in
the closing line."""
import os
import shutil
import time
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

TOOLS = ("ngspice", "magic", "netgen", "klayout")


def pytest_addoption(parser):
    parser.addoption("--spec-hold", action="store_true",
                     help="hold the spec table on this run's own results at the end (make test)")


def pytest_configure(config):
    if config.getoption("--spec-hold") and not hasattr(config, "workerinput"):
        res = Path(os.environ.setdefault("UMTILE_RESULTS", str(ROOT / "build" / "test-results")))
        if res.exists():
            shutil.rmtree(res)
        res.mkdir(parents=True)


@pytest.hookimpl(tryfirst=True)
def pytest_sessionfinish(session, exitstatus):
    config = session.config
    if not config.getoption("--spec-hold") or hasattr(config, "workerinput"):
        return
    from umtile import sim, spec
    from umtile.signoff import ledger
    try:
        ledger.post_extraction(sim.RESULTS)
        h = spec.hold(sim.RESULTS)
        config._umtile_hold = (h.rc, h.text())
    except Exception as e:                     # a malformed table or list fails the hold
        config._umtile_hold = (1, f"spec hold: FAILED, could not run: {type(e).__name__}: {e}")
    if config._umtile_hold[0]:
        session.exitstatus = 1


@pytest.fixture(scope="session", autouse=True)
def _tools():
    missing = [t for t in TOOLS if shutil.which(t) is None]
    if missing:
        pytest.fail(f"tools missing from PATH: {missing} (tests do not skip)")


_STAGE_S = defaultdict(float)     # test file -> summed setup/call/teardown seconds
_START = time.monotonic()


def pytest_runtest_logreport(report):
    # on the controller under xdist every worker's report arrives here too
    _STAGE_S[report.nodeid.split("::")[0]] += report.duration


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    if _STAGE_S and not hasattr(config, "workerinput"):
        tr = terminalreporter
        tr.write_sep("-", "stage times (test file: summed seconds of its tests, fixtures included)")
        for f, s in sorted(_STAGE_S.items(), key=lambda kv: -kv[1]):
            tr.write_line(f"{s:8.1f} s  {f}")
        tr.write_line(f"{sum(_STAGE_S.values()):8.1f} s  all stages (test time); "
                      f"wall {time.monotonic() - _START:.1f} s")
    held = getattr(config, "_umtile_hold", None)
    if held is not None:
        terminalreporter.write_sep("-", f"spec table held on {os.environ.get('UMTILE_RESULTS')}")
        for line in held[1].splitlines():
            terminalreporter.write_line(line)
    # pytest's own summary comes next; remember the counts for the last line
    st = terminalreporter.stats
    config._umtile_counts = (len(st.get("passed", [])),
                             len(st.get("failed", [])) + len(st.get("error", []))
                             + (1 if held is not None and held[0] else 0))


def pytest_unconfigure(config):
    counts = getattr(config, "_umtile_counts", None)
    if counts is not None and not hasattr(config, "workerinput"):
        print(f"\n{counts[0]} passed, {counts[1]} failed", flush=True)
