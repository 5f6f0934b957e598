import re

import pytest
from docutils import core, nodes

from conftest import ROOT

REVIEW = ROOT / "doc/design_review.rst"
COLUMNS = ["finding", "failing case", "severity", "fix, or reason for none", "covered by"]


@pytest.fixture(scope="module")
def tree():
    # halt_level 2 turns every docutils warning into an error
    return core.publish_doctree(REVIEW.read_text(), settings_overrides={"halt_level": 2, "report_level": 2})


def rows(table):
    return [[entry.astext() for entry in row.findall(nodes.entry)] for row in table.findall(nodes.row)]


def test_one_table_holds_every_finding(tree):
    tables = list(tree.findall(nodes.table))
    assert len(tables) == 1
    header, *body = rows(tables[0])
    assert header == COLUMNS
    assert [row[0] for row in body] == ([f"R{n}" for n in range(1, 48)] + [f"L{n}" for n in range(1, 6)]
                                        + [f"S{n}" for n in range(1, 6)] + [f"R{n}" for n in range(48, 59)])
    assert all(len(row) == len(COLUMNS) and all(cell.strip() for cell in row) for row in body)


def test_each_severity_is_defined(tree):
    terms = {term.astext() for term in tree.findall(nodes.term)}
    body = rows(next(tree.findall(nodes.table)))[1:]
    assert {row[2] for row in body} <= terms


def test_named_tests_and_paths_exist():
    text = REVIEW.read_text()
    tests = re.findall(r"``(tests/[\w/]+\.py)::(\w+)``", text)
    paths = re.findall(r"``([\w./-]+/[\w./-]*)``", text)
    assert len(tests) >= 3 and len(paths) >= 3
    for path, name in tests:
        assert re.search(rf"^def {name}\(", (ROOT / path).read_text(), re.M), f"{path}::{name}"
    for path in paths:
        assert (ROOT / path).exists(), path
