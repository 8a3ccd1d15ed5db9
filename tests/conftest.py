"""Shared test set-up: the tools must be there (tests never skip), and the run
closes with a plain 'N passed, N failed' line."""
import shutil

import pytest

TOOLS = ("ngspice", "magic", "netgen", "klayout")


@pytest.fixture(scope="session", autouse=True)
def _tools():
    missing = [t for t in TOOLS if shutil.which(t) is None]
    if missing:
        pytest.fail(f"tools missing from PATH: {missing} (tests do not skip)")


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    # pytest's own summary comes next; remember the counts for the last line
    st = terminalreporter.stats
    config._umtile_counts = (len(st.get("passed", [])),
                             len(st.get("failed", [])) + len(st.get("error", [])))


def pytest_unconfigure(config):
    counts = getattr(config, "_umtile_counts", None)
    if counts is not None and not hasattr(config, "workerinput"):
        print(f"\n{counts[0]} passed, {counts[1]} failed", flush=True)
