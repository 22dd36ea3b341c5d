import pytest

from tarnish import pending


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_rows_and_comments(tmp_path):
    path = write(tmp_path, "# list\n\ntarnish:cell:gpiov2  not built yet\nsample:logic:x/TIE  tool: constant output\n")
    assert pending.rows(path) == [("tarnish:cell:gpiov2", "not built yet"),
                                  ("sample:logic:x/TIE", "tool: constant output")]
    assert pending.main([str(path)]) == 0


def test_accuracy_row_fails(tmp_path):
    path = write(tmp_path, "tarnish:cell:gpiov2  not built yet\nsample:arcs:x/tt  7% off\n")
    assert pending.main([str(path)]) == 1


def test_own_accuracy_row_fails(tmp_path):
    path = write(tmp_path, "tarnish:kitcompare:xres4v2/tt  26% median\n")
    assert pending.main([str(path)]) == 1


def test_missing_file_fails(tmp_path):
    assert pending.main([str(tmp_path / "nothing")]) == 2


def test_garbled_row_fails(tmp_path):
    path = write(tmp_path, "a row with one space only\n")
    with pytest.raises(pending.PendingError):
        pending.rows(path)
    assert pending.main([str(path)]) == 2
