"""blocks/purse_sup3v3/ctrl_flow/run_flow.sh: the wrapper of the controller's ORFS run
exits non-zero when ORFS fails or writes no final database, and ORFS does not inherit
a parent make's jobserver (under `make -jN test` it failed in its first second). A
stand-in ORFS Makefile plays the flow here (no OpenROAD run)."""
import os
import subprocess

from conftest import ROOT

FLOW = os.path.join(ROOT, "blocks", "purse_sup3v3", "ctrl_flow", "run_flow.sh")


def run(tmp_path, makefile, env_extra=None):
    home = tmp_path / "orfs"
    home.mkdir()
    (home / "Makefile").write_text(makefile)
    env = dict(os.environ, FLOW_HOME=str(home), CTRL_WORK=str(tmp_path / "work"), **(env_extra or {}))
    return subprocess.run(["bash", FLOW], capture_output=True, text=True, env=env)


def test_orfs_failure_fails_the_wrapper(tmp_path):
    p = run(tmp_path, "finish:\n\t@echo 'Error: stage failed'\n\t@exit 3\n")
    assert p.returncode == 1 and "ORFS exited 2" in p.stderr, (p.returncode, p.stdout, p.stderr)


def test_no_final_database_fails_the_wrapper(tmp_path):
    p = run(tmp_path, "finish:\n\t@echo done\n")
    assert p.returncode == 1 and "6_final.odb" in p.stderr, (p.returncode, p.stderr)


def test_parent_make_flags_not_inherited(tmp_path):
    mk = ("finish:\n\t@echo \"flags [$(MAKEFLAGS)]\"\n"
          "\t@case \"$(MAKEFLAGS)\" in *--jobserver-auth*) echo 'Error: jobserver inherited'; exit 4;; esac\n")
    p = run(tmp_path, mk, {"MAKEFLAGS": f" -j2 --jobserver-auth=fifo:{tmp_path / 'nonexistent'}", "MAKELEVEL": "1"})
    assert "jobserver inherited" not in p.stdout + p.stderr
    assert p.returncode == 1 and "6_final.odb" in p.stderr, (p.returncode, p.stdout, p.stderr)
