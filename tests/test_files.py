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


def test_read_text_names_a_missing_file(tmp_path):
    with pytest.raises(NisotError, match=r"corner header .*header.spice not found"):
        files.read_text(tmp_path / "header.spice", "corner header")


def test_read_text_returns_the_text(tmp_path):
    (tmp_path / "a.spice").write_text("* a\n")
    assert files.read_text(tmp_path / "a.spice", "netlist") == "* a\n"


@pytest.mark.parametrize("value", [None, ""])
def test_environment_refuses_an_unset_or_empty_variable(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_DIR", value)
    with pytest.raises(NisotError, match="SIGNOFF_DIR is not set; the readpath bench runs under signoff run"):
        files.environment("SIGNOFF_DIR", "readpath")


def test_toml_is_read(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text('[read]\ncell = "otp_read"\n')
    assert files.read_toml(path, "design file") == {"read": {"cell": "otp_read"}}


def test_missing_toml_fails(tmp_path):
    with pytest.raises(NisotError, match=r"limits file .*limits.toml not found"):
        files.read_toml(tmp_path / "limits.toml", "limits file")


def test_garbled_toml_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[spec\nname = \n")
    with pytest.raises(NisotError, match=r"limits file .*limits.toml is not readable as TOML"):
        files.read_toml(path, "limits file")


def test_undecodable_file_fails(tmp_path):
    path = tmp_path / "design.toml"
    path.write_bytes(b"\xff\xfe\x00cell")
    with pytest.raises(NisotError, match=r"design file .*design.toml is not readable"):
        files.read_toml(path, "design file")
