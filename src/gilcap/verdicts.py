"""The verdict of every configuration that `make signoff` ran, one line each."""

import re
import sys
from pathlib import Path

VERDICT = re.compile(r"SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)(?=[ :]|$)")

# An OPEN run exits 0 because every failure in it is listed in signoff/pending, so it leaves make
# passing. A PARTIAL run left checks out, which a whole sign-off never does, so it fails here.
PASSING = ("PASS", "OPEN")


class VerdictError(ValueError):
    pass


def verdict(text):
    """The verdict word on the last line of a run's output that is not blank."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise VerdictError("no verdict, the run printed nothing")
    found = VERDICT.match(lines[-1])
    if found is None:
        raise VerdictError(f"no verdict on the last line {lines[-1][:80]!r}")
    return found.group(1)


def judge(config, text, status):
    """(line, passed) for one run, from its output and its exit status as text; None for a file
    that was not written."""
    if text is None:
        return f"{config}: no verdict, the run left no output", False
    try:
        word = verdict(text)
    except VerdictError as error:
        return f"{config}: {error}", False
    line = f"{config}: SIGNOFF {word}"
    if status is None or not status.strip().isdigit():
        return f"{line}, but its exit status is unknown ({status!r})", False
    if word in PASSING and int(status) != 0:
        return f"{line}, but signoff exited {int(status)}", False
    return line, word in PASSING


def read(path):
    try:
        return path.read_text(errors="replace")
    except FileNotFoundError:
        return None


def summary(folder, configs):
    """The summary lines and whether every run passed. For each configuration the folder holds
    NAME.log, the standard output of `signoff run`, and NAME.status, its exit status, where NAME is
    the configuration's file name without .toml."""
    if not configs:
        return ["no configuration was run"], False
    lines = []
    passed = True
    for config in configs:
        name = Path(config).name.removesuffix(".toml")
        line, ok = judge(config, read(folder / f"{name}.log"), read(folder / f"{name}.status"))
        lines.append(line)
        passed = passed and ok
    return lines, passed


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python -m gilcap.verdicts FOLDER CONFIG...", file=sys.stderr)
        return 2
    lines, passed = summary(Path(argv[0]), argv[1:])
    print("== verdicts")
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
