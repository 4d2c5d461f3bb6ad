import pytest

from hibsar import files


def test_complete_files_replace_their_targets(tmp_path):
    old = tmp_path / "crossings.rst"
    old.write_text("old\n")
    with files.replacing(old, tmp_path / "spectrum.png") as (text, picture):
        assert text.name == "crossings.part.rst" and picture.suffix == ".png"
        text.write_text("new\n")
        picture.write_bytes(b"png")
    assert old.read_text() == "new\n"
    assert (tmp_path / "spectrum.png").read_bytes() == b"png"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["crossings.rst", "spectrum.png"]


def test_a_failed_run_leaves_the_old_files(tmp_path):
    first, second = tmp_path / "linearity.png", tmp_path / "staircase.png"
    first.write_bytes(b"old one")
    second.write_bytes(b"old two")
    with pytest.raises(ValueError):
        with files.replacing(first, second) as (one, two):
            one.write_bytes(b"new one")
            raise ValueError("garbled run")
    assert (first.read_bytes(), second.read_bytes()) == (b"old one", b"old two")
    assert sorted(path.name for path in tmp_path.iterdir()) == ["linearity.png", "staircase.png"]


def test_a_file_left_unwritten_fails(tmp_path):
    first, second = tmp_path / "linearity.png", tmp_path / "staircase.png"
    first.write_bytes(b"old one")
    with pytest.raises(FileNotFoundError, match="staircase.part.png"):
        with files.replacing(first, second) as (one, _):
            one.write_bytes(b"new one")
    assert first.read_bytes() == b"old one"
    assert not second.exists()
