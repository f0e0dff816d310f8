import sys

import pytest

from misses import pending_path, stale

STALE = pytest.StashKey[list]()


def pytest_sessionfinish(session, exitstatus):
    # a partial run judges the checks it ran, and every run the rows that name no case
    try:
        lines = stale()
    except OSError as error:
        lines = [f"{pending_path()}: cannot be read ({error.strerror})"]
    except UnicodeDecodeError:
        lines = [f"{pending_path()}: not a text file"]
    session.config.stash[STALE] = lines
    if lines and session.exitstatus == pytest.ExitCode.OK:
        session.exitstatus = pytest.ExitCode.TESTS_FAILED
    if lines and session.config.pluginmanager.get_plugin("terminalreporter") is None:
        print("\n".join(lines), file=sys.stderr)


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    for line in config.stash.get(STALE, []):
        terminalreporter.write_line(line, red=True)
