import pytest

from nisot import files
from nisot.errors import NisotError


def test_writes_into_a_new_folder(tmp_path):
    target = files.write_text(tmp_path / "new" / "view.txt", "text\n")
    assert target.read_text() == "text\n"
    assert [path.name for path in target.parent.iterdir()] == ["view.txt"]


def test_failed_write_keeps_the_old_file(tmp_path, monkeypatch):
    target = tmp_path / "view.txt"
    target.write_text("old\n")

    def refuse(source, destination):
        raise OSError("disk full")

    monkeypatch.setattr(files.os, "replace", refuse)
    with pytest.raises(NisotError, match="cannot write"):
        files.write_text(target, "new\n")
    assert target.read_text() == "old\n"
    assert [path.name for path in tmp_path.iterdir()] == ["view.txt"]


def test_unwritable_place_fails(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("")
    with pytest.raises(NisotError, match="cannot write"):
        files.write_text(blocker / "view.txt", "text\n")
