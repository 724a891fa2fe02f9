import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gilcap.verdicts import VerdictError, judge, main, summary, verdict

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "verdicts"
VERDICTS = {"pass": "PASS", "open": "OPEN", "partial": "PARTIAL", "fail": "FAIL", "error": "ERROR"}
UNREAD = {"no_verdict": "no verdict on the last line 'KeyboardInterrupt'",
          "verdict_not_last": "no verdict on the last line 'a line printed after the verdict'",
          "garbled": "no verdict on the last line 'SIGNOFF PASSED primitives_sky130: 52 passed'",
          "cut_short": "no verdict on the last line 'SIGNOFF'",
          "lowercase": "no verdict on the last line 'signoff pass primitives_sky130: 52 passed'",
          "empty": "no verdict, the run printed nothing",
          "blank": "no verdict, the run printed nothing"}


def case(name):
    return (CASES / f"{name}.txt").read_text()


@pytest.mark.parametrize("name", VERDICTS)
def test_each_verdict_is_read(name):
    assert verdict(case(name)) == VERDICTS[name]


@pytest.mark.parametrize("name", UNREAD)
def test_a_missing_or_garbled_verdict_fails(name):
    with pytest.raises(VerdictError) as error:
        verdict(case(name))
    assert str(error.value) == UNREAD[name]


@pytest.mark.parametrize("name, status, line, passed", [
    ("pass", "0\n", "c.toml: SIGNOFF PASS", True),
    ("open", "0\n", "c.toml: SIGNOFF OPEN", True),
    ("partial", "0\n", "c.toml: SIGNOFF PARTIAL", False),
    ("fail", "1\n", "c.toml: SIGNOFF FAIL", False),
    ("error", "2\n", "c.toml: SIGNOFF ERROR", False),
    ("pass", "1\n", "c.toml: SIGNOFF PASS, but signoff exited 1", False),
    ("open", "2\n", "c.toml: SIGNOFF OPEN, but signoff exited 2", False),
    ("pass", None, "c.toml: SIGNOFF PASS, but its exit status is unknown (None)", False),
    ("pass", "zero\n", "c.toml: SIGNOFF PASS, but its exit status is unknown ('zero\\n')", False),
    ("garbled", "0\n", "c.toml: no verdict on the last line 'SIGNOFF PASSED primitives_sky130: 52 passed'", False),
])
def test_judge(name, status, line, passed):
    assert judge("c.toml", case(name), status) == (line, passed)


def test_a_run_without_output_fails():
    assert judge("c.toml", None, "0\n") == ("c.toml: no verdict, the run left no output", False)


def folder_of(tmp_path, runs):
    """A folder as make signoff leaves it: NAME.log and NAME.status for each (name, case, status)."""
    for name, kind, status in runs:
        shutil.copy(CASES / f"{kind}.txt", tmp_path / f"{name}.log")
        (tmp_path / f"{name}.status").write_text(f"{status}\n")
    return tmp_path


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_one_failed_run_fails_the_summary_in_either_order(tmp_path, order):
    folder = folder_of(tmp_path, [("a", "pass", 0), ("b", "fail", 1)])
    configs = [f"signoff/{name}.toml" for name in order]
    lines, passed = summary(folder, configs)
    expected = {"a": "signoff/a.toml: SIGNOFF PASS", "b": "signoff/b.toml: SIGNOFF FAIL"}
    assert lines == [expected[name] for name in order]
    assert not passed


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_an_open_run_is_kept_in_view_and_passes(tmp_path, order):
    folder = folder_of(tmp_path, [("a", "open", 0), ("b", "pass", 0)])
    lines, passed = summary(folder, [f"signoff/{name}.toml" for name in order])
    assert "signoff/a.toml: SIGNOFF OPEN" in lines and len(lines) == 2
    assert passed


def test_a_run_whose_files_are_missing_fails(tmp_path):
    folder = folder_of(tmp_path, [("a", "pass", 0)])
    lines, passed = summary(folder, ["signoff/a.toml", "signoff/b.toml"])
    assert lines[-1] == "signoff/b.toml: no verdict, the run left no output"
    assert not passed


def test_no_configuration_fails(tmp_path):
    assert summary(tmp_path, []) == (["no configuration was run"], False)


def test_main_prints_one_line_a_configuration_last(tmp_path, capsys):
    folder = folder_of(tmp_path, [("a", "open", 0), ("b", "pass", 0)])
    assert main([str(folder), "signoff/a.toml", "signoff/b.toml"]) == 0
    assert capsys.readouterr().out.splitlines()[-2:] == ["signoff/a.toml: SIGNOFF OPEN", "signoff/b.toml: SIGNOFF PASS"]
    assert main([str(folder), "signoff/a.toml", "signoff/c.toml"]) == 1
    assert main([]) == 2


# make signoff with a stand-in for signoff on PATH, in a copy of the Makefile. views is taken as made
# and no kit has a DAC to build, so only the runs of the configurations are left.

STUB = """#!/bin/sh
# stands in for `signoff run CONFIG`: prints CONFIG's made-up output and exits with its status
cat "$2.out"
exit "$(cat "$2.rc")"
"""


def make_signoff(tmp_path, runs):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "bin").mkdir()
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    (tmp_path / "src").symlink_to(ROOT / "src")
    stub = tmp_path / "bin" / "signoff"
    stub.write_text(STUB)
    stub.chmod(0o755)
    (tmp_path / "signoff" / "x_sky130.limits.toml").write_text("# never run\n")
    for name, kind, status in runs:
        config = tmp_path / "signoff" / f"{name}_sky130.toml"
        config.write_text("# made-up configuration\n")
        shutil.copy(CASES / f"{kind}.txt", f"{config}.out")
        Path(f"{config}.rc").write_text(f"{status}\n")
    environment = {"PATH": f"{tmp_path / 'bin'}:/usr/bin:/bin", "HOME": str(tmp_path)}
    return subprocess.run(["make", "--no-print-directory", "-o", "views", "signoff", "KIT=sky130A", "DAC8_KITS=",
                           f"VENV={sys.prefix}"], cwd=tmp_path, capture_output=True, text=True, env=environment,
                          timeout=120)


def test_make_signoff_ends_with_each_verdict_and_passes_on_open(tmp_path):
    result = make_signoff(tmp_path, [("alpha", "open", 0), ("beta", "pass", 0)])
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-3:] == ["== verdicts", "signoff/alpha_sky130.toml: SIGNOFF OPEN",
                                               "signoff/beta_sky130.toml: SIGNOFF PASS"]
    assert "limits" not in result.stdout


@pytest.mark.parametrize("runs, last", [
    ([("alpha", "fail", 1), ("beta", "pass", 0)], "signoff/alpha_sky130.toml: SIGNOFF FAIL"),
    ([("alpha", "pass", 0), ("beta", "fail", 1)], "signoff/beta_sky130.toml: SIGNOFF FAIL"),
    ([("alpha", "pass", 0), ("beta", "no_verdict", 0)],
     "signoff/beta_sky130.toml: no verdict on the last line 'KeyboardInterrupt'"),
    ([("alpha", "pass", 0), ("beta", "pass", 1)], "signoff/beta_sky130.toml: SIGNOFF PASS, but signoff exited 1"),
])
def test_make_signoff_fails_after_the_last_run(tmp_path, runs, last):
    result = make_signoff(tmp_path, runs)
    assert result.returncode != 0
    lines = result.stdout.splitlines()
    assert lines[-3] == "== verdicts" and last in lines[-2:]
    assert all(f"== signoff run signoff/{name}_sky130.toml" in lines for name, _, _ in runs)
