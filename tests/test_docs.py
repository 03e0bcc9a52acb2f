import io
from pathlib import Path

import docutils.core
import pytest

DOC = Path(__file__).resolve().parents[1] / "doc"
PAGES = sorted(DOC.glob("*.rst"))


def warnings(text, name):
    stream = io.StringIO()
    docutils.core.publish_doctree(text, source_path=name, settings_overrides={
        "warning_stream": stream, "report_level": 2, "halt_level": 5})
    return stream.getvalue()


def test_every_page_is_found():
    assert len(PAGES) >= 16


@pytest.mark.parametrize("page", PAGES, ids=[page.name for page in PAGES])
def test_page_parses_without_warnings(page):
    assert warnings(page.read_text(), str(page)) == ""


@pytest.mark.parametrize("text", [
    ".. list-table::\n   :header-rows: 1\n\n   * - Pin\n     - Type\n   * - VDD\n",
    "Title\n=====\n\n* item\ntext\n",
    ".. nokit-directive::\n"])
def test_broken_page_warns(text):
    assert warnings(text, "case.rst") != ""
