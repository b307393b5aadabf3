import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "py"))


def pytest_sessionfinish(session, exitstatus):
    """Nothing is skipped: a skipped test fails the run (a missing tool or build product
    is a failure with its reason, never a skip)."""
    tr = session.config.pluginmanager.get_plugin("terminalreporter")
    skipped = tr.stats.get("skipped", []) if tr else []
    if skipped and exitstatus == 0:
        tr.write_line(f"conftest: {len(skipped)} test(s) skipped; nothing may be skipped", red=True)
        session.exitstatus = 1
