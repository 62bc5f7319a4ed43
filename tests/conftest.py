import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def template_copy(tmp_path):
    """A private copy of the template, for tests that edit it."""
    path = tmp_path / "slice.yaml"
    shutil.copy(ROOT / "template" / "slice.yaml", path)
    return path
