"""Design-review table tests"""

import io
import re
from pathlib import Path

import pytest
from docutils import nodes
from docutils.core import publish_doctree

ROOT = Path(__file__).resolve().parent.parent
REVIEW = ROOT / "doc" / "design_review.rst"
PENDING = ROOT / "signoff" / "pending"
CASE = ROOT / "tests" / "cases" / "review_complete.rst"

COLUMNS = ["No.", "Finding", "Failing case", "Severity", "Fix or reason for none", "Covering test or run"]
SEVERITIES = {"high", "medium", "low"}
FINDINGS = range(1, 36)
PENDING_KEY = re.compile(r"\b(?:salve:\w+|cell|model|fault|stretch|range|phase2):[\w*]+")


class ReviewError(Exception):
    pass


def review_rows(path, findings):
    """The rows of the review table by finding number, each a dict keyed by column."""
    path = Path(path)
    if not path.is_file():
        raise ReviewError(f"{path}: no such file")

    # Parse, and refuse any warning or error
    messages = io.StringIO()
    tree = publish_doctree(path.read_text(), source_path=str(path),
                           settings_overrides={"warning_stream": messages, "report_level": 2, "halt_level": 5})
    problems = [message.astext() for message in tree.findall(nodes.system_message) if message["level"] >= 2]
    if problems or messages.getvalue():
        raise ReviewError(f"{path}: docutils reports: {problems[0] if problems else messages.getvalue()}")

    # Find the one table headed by the finding number
    tables = []
    for table in tree.findall(nodes.table):
        head = [entry.astext().strip() for entry in next(table.findall(nodes.thead), nodes.thead()).findall(nodes.entry)]
        if head and head[0] == COLUMNS[0]:
            tables.append((table, head))
    if len(tables) != 1:
        raise ReviewError(f"{path}: expected one table headed {COLUMNS[0]!r}, found {len(tables)}")
    table, head = tables[0]
    missing = [column for column in COLUMNS if column not in head]
    if missing:
        raise ReviewError(f"{path}: the table has no column {', '.join(missing)}")

    # Read each row and check its cells
    rows = {}
    for row in next(table.findall(nodes.tbody)).findall(nodes.row):
        cells = dict(zip(head, (entry.astext().strip() for entry in row.findall(nodes.entry))))
        number = cells[COLUMNS[0]]
        if not number.isdigit():
            raise ReviewError(f"{path}: finding number {number!r} is not a number")
        number = int(number)
        if number in rows:
            raise ReviewError(f"{path}: finding {number} has two rows")
        empty = [column for column in COLUMNS if not cells.get(column)]
        if empty:
            raise ReviewError(f"{path}: finding {number} has an empty {', '.join(empty)}")
        if cells["Severity"] not in SEVERITIES:
            raise ReviewError(f"{path}: finding {number} has severity {cells['Severity']!r}, "
                              f"not one of {', '.join(sorted(SEVERITIES))}")
        rows[number] = cells

    absent = sorted(set(findings) - set(rows))
    extra = sorted(set(rows) - set(findings))
    if absent or extra:
        raise ReviewError(f"{path}: no row for finding {absent}" if absent else f"{path}: unknown finding {extra}")
    return rows


def test_review_has_every_finding():
    rows = review_rows(REVIEW, FINDINGS)
    print(f"read {len(rows)} rows from {REVIEW.relative_to(ROOT)}")
    assert sorted(rows) == list(FINDINGS)


def unknown_pending_rows(rows, pending_text):
    """Pending rows that the review names and the pending list lacks."""
    pending = {line.split()[0] for line in pending_text.splitlines() if line.strip()}
    named = {key for cells in rows.values() for key in PENDING_KEY.findall(cells["Covering test or run"])}
    return sorted(named - pending)


def test_review_names_only_pending_rows_that_exist():
    rows = review_rows(REVIEW, FINDINGS)
    print(f"check the pending rows named in {REVIEW.relative_to(ROOT)}")
    assert unknown_pending_rows(rows, PENDING.read_text()) == []


def test_complete_case_is_read():
    rows = review_rows(CASE, range(1, 4))
    assert [rows[number]["Severity"] for number in (1, 2, 3)] == ["high", "low", "medium"]


def test_named_pending_row_must_exist():
    rows = review_rows(CASE, range(1, 4))
    rows[2]["Covering test or run"] = "Not built yet (``cell:lnta``, ``model:hf``, ``salve:lvs:lnta``)"
    assert unknown_pending_rows(rows, "model:hf  reason\nsalve:lvs:lnta  reason\n") == ["cell:lnta"]
    assert unknown_pending_rows(rows, "model:hf  reason\ncell:lnta  reason\nsalve:lvs:lnta  reason\n") == []
    assert unknown_pending_rows(rows, "") == ["cell:lnta", "model:hf", "salve:lvs:lnta"]


ROW_2 = "   * - 2\n     - Finding 2\n     - Case 2\n     - low\n     - Fix 2\n     - Run 2\n"


@pytest.mark.parametrize("old, new, message", [
    (ROW_2, "", r"no row for finding \[2\]"),
    (ROW_2, ROW_2 + ROW_2, "finding 2 has two rows"),
    ("     - Run 3", "     - Run 3\n   * - 4\n     - F\n     - C\n     - low\n     - X\n     - R", r"unknown finding \[4\]"),
    ("     - Covering test or run\n", "     - Covered by\n", "no column Covering test or run"),
    ("     - low\n", "     - severe\n", "finding 2 has severity 'severe'"),
    ("     - Run 2\n", "     -\n", "finding 2 has an empty Covering test or run"),
    ("   * - 2\n", "   * - two\n", "finding number 'two' is not a number"),
    ("     - Case 2\n", "", "docutils reports: .*same number of items"),
    (".. list-table::", ".. list-tabel::", "docutils reports"),
    (".. list-table::", "::", "expected one table headed 'No.', found 0"),
])
def test_broken_case_is_refused(tmp_path, old, new, message):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "review.rst"
    path.write_text(text.replace(old, new, 1))
    print(f"case: {message}")
    with pytest.raises(ReviewError, match=message):
        review_rows(path, range(1, 4))


def test_table_without_a_column_is_refused(tmp_path):
    text = re.sub(r"^     - (Severity|high|low|medium)\n", "", CASE.read_text(), flags=re.M)
    assert "Severity" not in text and "medium" not in text
    path = tmp_path / "review.rst"
    path.write_text(text)
    with pytest.raises(ReviewError, match="no column Severity"):
        review_rows(path, range(1, 4))


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(ReviewError, match="no such file"):
        review_rows(tmp_path / "design_review.rst", FINDINGS)
