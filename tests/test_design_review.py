"""The review table doc/design_review.rst and what its last column names."""

import re
from pathlib import Path

import docutils.core
import docutils.nodes
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "design_review"
FINDINGS = [f"R{number}" for number in range(1, 9)] + [f"S{number}" for number in range(1, 6)] \
    + ["Issue 7 case 1", "Issue 7 case 2", "Issue 27"]
PENDING_KEY = re.compile(r"^[\w.-]+(:[\w.*/-]+)+$")


class ReviewError(ValueError):
    pass


def table_rows(path):
    """The body rows of the document's one table, each a list of its cells."""
    try:
        doctree = docutils.core.publish_doctree(
            Path(path).read_text(), settings_overrides={"report_level": 5, "halt_level": 2})
    except (OSError, docutils.utils.SystemMessage) as error:
        raise ReviewError(f"{path}: {error}") from None
    tables = list(doctree.findall(docutils.nodes.table))
    if len(tables) != 1:
        raise ReviewError(f"{path}: {len(tables)} tables, not one")
    rows = []
    for row in tables[0].findall(docutils.nodes.row):
        rows.append([entry for entry in row.children if isinstance(entry, docutils.nodes.entry)])
    return rows[1:]


def finding_of(cell):
    text = cell.astext().strip()
    for finding in FINDINGS:
        if text == finding or text.startswith(finding + "."):
            return finding
    return None


def pending_keys(root):
    keys = set()
    for line in (root / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def named_problems(literal, root, keys):
    problems = []
    if "::" in literal:
        path, function = literal.split("::", 1)
        if not (root / path).is_file():
            return [f"{literal}: no file {path}"]
        if not re.search(rf"^def {re.escape(function)}\(", (root / path).read_text(), re.M):
            problems.append(f"{literal}: no test {function} in {path}")
    elif PENDING_KEY.match(literal):
        if literal not in keys:
            problems.append(f"{literal}: not a row of signoff/pending")
    else:
        for word in literal.split():
            if "/" in word and not (root / word).exists():
                problems.append(f"{literal}: no {word}")
    return problems


def review_problems(path, root=ROOT):
    """Every problem of the table, as lines; none for a good table."""
    rows = table_rows(path)
    keys = pending_keys(root)
    problems = []
    seen = {}
    for cells in rows:
        finding = finding_of(cells[0]) if cells else None
        if finding is None:
            problems.append(f"a row of no known finding: {cells[0].astext()[:40] if cells else ''!r}")
            continue
        if finding in seen:
            problems.append(f"{finding}: two rows")
        seen[finding] = cells
        if len(cells) != 5:
            problems.append(f"{finding}: {len(cells) - 1} cells, not four")
            continue
        for column, cell in zip(("failing case", "severity", "fix", "covered by"), cells[1:]):
            if not cell.astext().strip():
                problems.append(f"{finding}: empty {column}")
        for literal in cells[4].findall(docutils.nodes.literal):
            problems += [f"{finding}: {problem}" for problem in named_problems(literal.astext(), root, keys)]
    problems += [f"{finding}: no row" for finding in FINDINGS if finding not in seen]
    return problems


def test_the_review_table_is_whole():
    assert review_problems(ROOT / "doc" / "design_review.rst") == []


@pytest.mark.parametrize("case, words", [
    ("missing_row", "R3: no row"),
    ("empty_cell", "S2: empty severity"),
    ("missing_path", "no file tests/test_no_such_file.py"),
    ("missing_pending_row", "gilcap:no:such_row: not a row of signoff/pending"),
])
def test_a_bad_table_fails(case, words):
    problems = review_problems(CASES / f"{case}.rst")
    assert any(words in problem for problem in problems), problems


@pytest.mark.parametrize("case", ["no_table", "garbled"])
def test_a_file_without_a_good_table_fails(case):
    with pytest.raises(ReviewError):
        review_problems(CASES / f"{case}.rst")


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(ReviewError):
        review_problems(tmp_path / "nothing.rst")
