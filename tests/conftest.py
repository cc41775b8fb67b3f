"""The generators refuse a tree with uncommitted sources (figures.commit), and their cases must run
on any checkout: each generator's commit() answers a fixed name here, and test_commit.py tests the
real one on repositories of its own."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import figures  # noqa: E402

FIXED_COMMIT = "0123abc"


@pytest.fixture(autouse=True)
def fixed_commit(monkeypatch):
    for module in list(sys.modules.values()):
        if module is not figures and getattr(module, "commit", None) is figures.commit:
            monkeypatch.setattr(module, "commit", lambda: FIXED_COMMIT)
