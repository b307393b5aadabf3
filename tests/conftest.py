import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "py"))


@pytest.fixture(scope="module")
def results():
    """The short campaign's merged results (make benches-short, run by make test first):
    absent, stale or with a failed bench is a failure here, never a re-run. A test file that
    defines its own `results` uses that one."""
    from purse import campaign
    try:
        return campaign.results(full=False)
    except RuntimeError as e:
        pytest.fail(str(e))


def pytest_sessionfinish(session, exitstatus):
    """Nothing is skipped: a skipped test fails the run (a missing tool or build product
    is a failure with its reason, never a skip)."""
    tr = session.config.pluginmanager.get_plugin("terminalreporter")
    skipped = tr.stats.get("skipped", []) if tr else []
    if skipped and exitstatus == 0:
        tr.write_line(f"conftest: {len(skipped)} test(s) skipped; nothing may be skipped", red=True)
        session.exitstatus = 1


# The CPU account (purse.speedref): with PURSE_CPU_RECORD set to a file, each test's CPU time
# (this process and the processes it waited for: ngspice, KLayout, the controller's build),
# setup and teardown included, is written there as {test id: CPU-s} when the session ends.
_CPU = {}


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    from purse.speedref import cpu_now
    c0 = cpu_now()
    yield
    _CPU[item.nodeid] = round(cpu_now() - c0, 2)


def pytest_unconfigure(config):
    path = os.environ.get("PURSE_CPU_RECORD")
    if path and _CPU:
        import json
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        with open(path + ".tmp", "w") as f:
            json.dump(_CPU, f, indent=1, sort_keys=True)
        os.replace(path + ".tmp", path)
