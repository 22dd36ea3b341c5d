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


@pytest.mark.parametrize("reason, kind", [
    ("not built yet: arcs", "unbuilt"),
    ("Not built yet", "unbuilt"),
    ("not measured yet: cost", "unbuilt"),
    ("next release: SRAM macros", "unbuilt"),
    ("tool: constant output", "tool"),
    ("miss: 31% median", "miss"),
    ("MISS: 31% median", "miss"),
    ("31% median", None),
    ("missed by 3%", None),
    ("built: 2% off", None),
])
def test_kind_from_the_start_of_the_reason(reason, kind):
    assert pending.kind(reason) == kind


# every accuracy check in its own spelling and in another case
SPELLINGS = sorted(pending.ACCURACY) + [name.capitalize() for name in sorted(pending.ACCURACY)] \
    + [name.upper() for name in sorted(pending.ACCURACY)]


@pytest.mark.parametrize("check", SPELLINGS)
def test_measured_miss_of_an_accuracy_check_fails(tmp_path, check):
    path = write(tmp_path, f"tarnish:cell:gpiov2  not built yet\ntarnish:{check}:x/tt  miss: fall edge 14% off\n")
    assert pending.accuracy_rows(pending.rows(path)) == [(f"tarnish:{check}:x/tt", "miss: fall edge 14% off")]
    assert pending.main([str(path)]) == 1


@pytest.mark.parametrize("check", SPELLINGS)
def test_accuracy_check_of_a_part_not_built_stands(tmp_path, check):
    path = write(tmp_path, f"tarnish:{check}:gpiov2  not built yet: the round-trip path\n"
                           f"sample:{check}:x/tt  tool: signoff's deck leaves PAD still\n")
    assert pending.accuracy_rows(pending.rows(path)) == []
    assert pending.main([str(path)]) == 0


def test_miss_of_an_arc_left_out_stands(tmp_path):
    path = write(tmp_path, "tarnish:arc:gpiov2/OUT_to_PAD_3  miss: kit median 31%, left out of the library\n")
    assert pending.main([str(path)]) == 0


@pytest.mark.parametrize("row", [
    "tarnish:timedpath:X  fall edge 14% off",
    "tarnish:Kitcompare:X  31%",
    "sample:arcs:x/tt  7% off",
    "tarnish:cell:gpiov2  later",
])
def test_row_of_no_known_kind_fails(tmp_path, row):
    path = write(tmp_path, row + "\n")
    with pytest.raises(pending.PendingError, match="must start with"):
        pending.rows(path)
    assert pending.main([str(path)]) == 2


def test_key_without_a_check_field_is_no_accuracy_row(tmp_path):
    path = write(tmp_path, "gpiov2  miss: 3%\n")
    assert pending.main([str(path)]) == 0


def test_missing_file_fails(tmp_path):
    assert pending.main([str(tmp_path / "nothing")]) == 2


def test_garbled_row_fails(tmp_path):
    path = write(tmp_path, "a row with one space only\n")
    with pytest.raises(pending.PendingError):
        pending.rows(path)
    assert pending.main([str(path)]) == 2


def test_project_list_reads(tmp_path):
    from pathlib import Path
    path = Path(__file__).resolve().parent.parent / "signoff" / "pending"
    assert pending.main([str(path)]) == 0


def test_every_gpiov2_arc_not_built_stands_by_name(tmp_path, monkeypatch):
    from pathlib import Path
    from tarnish import kitlib

    monkeypatch.setenv("TARNISH_ROOT", str(tmp_path))
    plan = kitlib.plan("sky130_fd_io__top_gpiov2", "tt")
    keys = {key for key, _ in pending.rows(Path(__file__).parent.parent / "signoff" / "pending")}
    wanted = [arc["id"] for arc in plan["arcs"] if arc["state"] != "built"] + [c["id"] for c in plan["constraints"]]
    assert len(wanted) == 47 + 55
    missing = [ident for ident in wanted if f"tarnish:arc:sky130_fd_io__top_gpiov2/{ident}" not in keys]
    assert not missing
    built = [arc["id"] for arc in plan["arcs"] if arc["state"] == "built"]
    assert not [ident for ident in built if f"tarnish:arc:sky130_fd_io__top_gpiov2/{ident}" in keys]
    assert "tarnish:arc:sky130_fd_io__top_gpiov2/power" in keys
