# ============================================================================
# tests/conftest.py   shared test fixtures
# ============================================================================
import pytest

from zisabl.config import SPEC_PATH


@pytest.fixture
def edited_spec(tmp_path):
    """Write a copy of the specification with one piece of text replaced."""
    def edit(old, new):
        text = SPEC_PATH.read_text()
        assert old in text
        path = tmp_path / "zisabl.toml"
        path.write_text(text.replace(old, new))
        return path
    return edit
