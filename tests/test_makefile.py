import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
# the targets that install nothing, because the planted faults run them in a copy of the project
INSTALL_NOTHING = ("dac8", "check-rings", "lvs-klayout", "ihp-rules")


def make(folder, *args):
    return subprocess.run(["make", "--no-print-directory", *args], cwd=folder, capture_output=True, text=True,
                          timeout=120)


@pytest.fixture
def fresh(tmp_path):
    """A copy of the Makefile in a folder without .venv, as a fresh clone is."""
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    return tmp_path


@pytest.mark.parametrize("target", INSTALL_NOTHING)
@pytest.mark.parametrize("kit", [None, "sky130A", "ihp-sg13g2"])
def test_without_venv_the_target_says_to_make_it_first(fresh, target, kit):
    result = make(fresh, target, *([f"KIT={kit}"] if kit else []))
    assert result.returncode == 2
    assert result.stdout == f"make {target} needs .venv/bin/python: run `make venv` (or `make`) first\n"
    assert "not found" not in result.stderr and "Error 127" not in result.stderr
    assert sorted(path.name for path in fresh.iterdir()) == ["Makefile"]


@pytest.mark.parametrize("target", INSTALL_NOTHING)
def test_a_venv_folder_given_by_name_is_looked_for(fresh, target):
    result = make(fresh, target, f"VENV={fresh / 'nowhere'}")
    assert result.returncode == 2
    assert result.stdout == f"make {target} needs {fresh / 'nowhere'}/bin/python: run `make venv` (or `make`) first\n"


@pytest.mark.parametrize("target", INSTALL_NOTHING)
def test_with_a_python_the_target_goes_past_the_check(fresh, target):
    # a stand-in python that records its call and fails, so nothing is built
    python = fresh / ".venv" / "bin" / "python"
    python.parent.mkdir(parents=True)
    python.write_text(f"#!/bin/sh\necho \"$@\" >> {fresh / 'called'}\nexit 3\n")
    python.chmod(0o755)
    result = make(fresh, target)
    assert "needs" not in result.stdout
    assert (fresh / "called").read_text().startswith("-m gilcap.")
    assert result.returncode != 0


def test_readme_says_which_targets_need_the_venv_first():
    text = " ".join((ROOT / "README.md").read_text().split())
    assert ("`make dac8`, `make check-rings`, `make lvs-klayout` and `make ihp-rules` install nothing, because the "
            "planted faults run them in a copy of the project, so run `make venv` (or `make`) before them.") in text
