"""docs/refs is the shared paper copied unchanged (cp), with its INDEX.md."""
import hashlib

from conftest import SHARED
from racer import paths

SHARED = SHARED / "refs"


def digest(p):
    return hashlib.sha256(p.read_bytes()).hexdigest()


def test_refs_are_an_unchanged_copy():
    ours = paths.ROOT / "docs" / "refs"
    names = sorted(p.name for p in SHARED.iterdir())
    assert "INDEX.md" in names
    assert sorted(p.name for p in ours.iterdir()) == names
    for n in names:
        assert digest(ours / n) == digest(SHARED / n), n
