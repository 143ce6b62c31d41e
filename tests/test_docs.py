from pathlib import Path

import pytest
from docutils.core import publish_doctree
from docutils.utils import SystemMessage

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("name", ["datasheet.rst", "design_notes.rst", "design_review.rst"])
def test_document_reads_without_warnings(name):
    path = ROOT / "doc" / name
    publish_doctree(path.read_text(), source_path=str(path),
                    settings_overrides={"report_level": 5, "halt_level": 2, "file_insertion_enabled": True})


def test_a_warning_fails():
    with pytest.raises(SystemMessage):
        publish_doctree("Title\n==\n\ntext |unclosed\n", settings_overrides={"report_level": 5, "halt_level": 2})
