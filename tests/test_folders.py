import ctypes
import os
import re
import subprocess
import sys

import pytest

from gilcap.build import write_spice
from gilcap.dac.block import write_views
from gilcap.folders import FolderError, output_folder
from gilcap.kits import load_kit

PR_CAPBSET_DROP = 24
CAP_DAC_OVERRIDE = 1
CAP_DAC_READ_SEARCH = 2


def keep_mode_bits():
    """Drop the capabilities that let root write into a read-only folder, in a child before it runs
    Python, so that root meets a folder's mode bits as any user does. A user that is not root has
    neither capability, and the calls fail harmlessly."""
    libc = ctypes.CDLL(None, use_errno=True)
    for capability in (CAP_DAC_OVERRIDE, CAP_DAC_READ_SEARCH):
        libc.prctl(PR_CAPBSET_DROP, capability, 0, 0, 0)


def run(*args):
    return subprocess.run([sys.executable, "-m", *args], capture_output=True, text=True, timeout=300,
                          preexec_fn=keep_mode_bits)


@pytest.fixture
def a_file(tmp_path):
    path = tmp_path / "views"
    path.write_text("not a folder\n")
    return path


@pytest.fixture
def read_only(tmp_path):
    path = tmp_path / "read_only"
    (path / "spice").mkdir(parents=True)
    (path / "gds").mkdir()
    for folder in (path / "spice", path / "gds", path):
        folder.chmod(0o555)
    yield path
    for folder in (path, path / "spice", path / "gds"):
        folder.chmod(0o755)


def test_output_folder_is_made_with_its_parents(tmp_path):
    assert output_folder(tmp_path / "a" / "b").is_dir()
    assert output_folder(tmp_path / "a" / "b").is_dir()


def test_a_file_as_output_folder_fails_with_its_name(a_file):
    with pytest.raises(FolderError, match=f"output folder {re.escape(str(a_file))} is a file"):
        write_spice(load_kit("sky130A"), a_file)
    with pytest.raises(FolderError, match=f"output folder {re.escape(str(a_file))} is a file"):
        write_views(load_kit("sky130A"), a_file)


def test_a_folder_under_a_file_fails_with_its_name(a_file):
    inside = a_file / "sky130"
    with pytest.raises(FolderError, match=f"output folder {re.escape(str(inside))} lies under a file"):
        write_spice(load_kit("sky130A"), inside)


def test_a_file_in_place_of_the_spice_folder_fails_with_its_name(tmp_path):
    (tmp_path / "spice").write_text("not a folder\n")
    with pytest.raises(FolderError, match=f"output folder {re.escape(str(tmp_path / 'spice'))} is a file"):
        write_views(load_kit("sky130A"), tmp_path)


@pytest.mark.parametrize("args", [("gilcap.build", "spice", "sky130A"), ("gilcap.build", "gds", "sky130A"),
                                  ("gilcap.dac.block", "sky130A")])
def test_cli_refuses_a_file_as_output_folder(a_file, args):
    result = run(*args, str(a_file))
    assert result.returncode == 2, result.stderr
    assert result.stderr.strip() == f"error: output folder {a_file} is a file"


@pytest.mark.parametrize("args, written", [
    (("gilcap.build", "spice", "sky130A"), "gilcap_mim_unit.spice"),
    (("gilcap.build", "gds", "sky130A"), "gilcap_mim_unit.gds"),
])
def test_cli_refuses_a_read_only_folder(read_only, args, written):
    result = run(*args, str(read_only))
    assert result.returncode == 2, result.stdout + result.stderr
    assert f"error: cannot write {read_only / written}: " in result.stderr
    assert "Traceback" not in result.stderr
    assert not (read_only / written).exists()


def test_block_refuses_a_read_only_spice_folder(read_only):
    result = run("gilcap.dac.block", "sky130A", str(read_only))
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stderr.strip() == f"error: cannot write {read_only / 'spice' / 'gilcap_dac8.spice'}: Permission denied"


def test_block_refuses_a_read_only_gds_folder(read_only):
    (read_only / "spice").chmod(0o755)
    result = run("gilcap.dac.block", "sky130A", str(read_only))
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stdout.strip() == ""
    assert result.stderr.strip().startswith(f"error: cannot write {read_only / 'gds' / 'gilcap_dac8.gds'}: ")
    assert os.access(read_only / "spice" / "gilcap_dac8.spice", os.F_OK)
