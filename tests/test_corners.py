import shutil

import pytest

from tehvrow import corners
from tehvrow.corners import Corner, CornerError, library_cells, load, typical

TYPICAL = Corner("typ_3p30V_25C", "tt", 3.3, 25.0)
SLOW = Corner("slow_3p00V_125C", "ss", 3.0, 125.0)
FAST = Corner("fast_3p60V_m40C", "ff", 3.6, -40.0)

FAST_ENTRY = """
[[corner]]
name = "fast_3p60V_m40C"
process = "ff"
vdd = 3.6
temp = -40
"""


@pytest.fixture
def folder(cases, tmp_path):
    """The two corner files of tests/cases/corners, copied to tmp_path for variants."""
    for name in ("main.toml", "limits.toml"):
        shutil.copy(cases / "corners" / name, tmp_path / name)
    return tmp_path


def append(path, text):
    path.write_text(path.read_text() + text)


# the project's own configuration
def test_signoff_corners(root):
    assert load(root / "signoff" / "tehvrow.toml", root) == [TYPICAL, SLOW, FAST]


def test_default_configuration(root):
    assert corners.CONFIGURATION == root / "signoff" / "tehvrow.toml"
    assert load() == [TYPICAL, SLOW, FAST]


# variants
def test_case_files(folder):
    assert load(folder / "main.toml", root=folder) == [TYPICAL, SLOW]


def test_include_as_list(folder):
    text = (folder / "main.toml").read_text().replace('include = "limits.toml"', 'include = ["limits.toml"]')
    (folder / "main.toml").write_text(text)
    assert load(folder / "main.toml", root=folder) == [TYPICAL, SLOW]


def test_include_relative_to_root(folder):
    (folder / "signoff").mkdir()
    (folder / "main.toml").rename(folder / "signoff" / "main.toml")
    assert load(folder / "signoff" / "main.toml", root=folder) == [TYPICAL, SLOW]


def test_lib_only_entry_in_include(folder):
    append(folder / "limits.toml", '\n[[corner]]\nname = "typ_3p30V_25C"\nlib = ["more.lib"]\n')
    assert load(folder / "main.toml", root=folder) == [TYPICAL, SLOW]


def test_name_only_entry(folder):
    append(folder / "main.toml", '\n[[corner]]\nname = "slow_3p00V_125C"\n')
    assert load(folder / "main.toml", root=folder) == [TYPICAL, SLOW]


# a lib-only entry places its corner, as the project's fast corner comes after the two it names first
def test_corner_order_follows_names(folder):
    append(folder / "main.toml", FAST_ENTRY)
    assert load(folder / "main.toml", root=folder) == [TYPICAL, SLOW, FAST]


def test_corner_order_named_first(folder):
    text = (folder / "main.toml").read_text().replace('include = "limits.toml"\n', "")
    (folder / "main.toml").write_text('include = "limits.toml"\n' + FAST_ENTRY + text)
    assert load(folder / "main.toml", root=folder) == [FAST, TYPICAL, SLOW]


def test_corner_order_of_include(folder):
    (folder / "main.toml").write_text('include = "limits.toml"\n')
    text = (folder / "limits.toml").read_text()
    (folder / "limits.toml").write_text(FAST_ENTRY + text)
    assert load(folder / "main.toml", root=folder) == [FAST, TYPICAL, SLOW]


def test_include_loop(folder):
    text = (folder / "limits.toml").read_text()
    (folder / "limits.toml").write_text('include = "main.toml"\n' + text)
    assert load(folder / "main.toml", root=folder) == [TYPICAL, SLOW]


def test_lib_only_entry_unknown(folder):
    append(folder / "main.toml", '\n[[corner]]\nname = "fast_3p60V_m40C"\nlib = ["fast.lib"]\n')
    with pytest.raises(CornerError, match="corner fast_3p60V_m40C names no corner defined elsewhere"):
        load(folder / "main.toml", root=folder)


def test_lib_only_entries_without_include(folder):
    text = (folder / "main.toml").read_text().replace('include = "limits.toml"', "")
    (folder / "main.toml").write_text(text)
    with pytest.raises(CornerError, match="corner typ_3p30V_25C names no corner defined elsewhere"):
        load(folder / "main.toml", root=folder)


@pytest.mark.parametrize("file", ["main.toml", "limits.toml"], ids=["across files", "in one file"])
def test_defined_twice(folder, file):
    append(folder / file, '\n[[corner]]\nname = "slow_3p00V_125C"\nprocess = "ss"\nvdd = 3.0\ntemp = 125\n')
    with pytest.raises(CornerError, match="corner slow_3p00V_125C is defined twice"):
        load(folder / "main.toml", root=folder)


@pytest.mark.parametrize("old, new, message", [
    ('process = "ss"', 'process = "nokit"', "corner slow_3p00V_125C has process 'nokit', not one of tt, ss, ff"),
    ('process = "ss"', 'process = "SS"', "has process 'SS', not one of tt, ss, ff"),
    ('process = "ss"\n', "", "corner slow_3p00V_125C has process None"),
    ("vdd = 3.0\n", "", "corner slow_3p00V_125C has no number vdd"),
    ("vdd = 3.0", 'vdd = "3.0"', "corner slow_3p00V_125C has no number vdd"),
    ("vdd = 3.0", "vdd = true", "corner slow_3p00V_125C has no number vdd"),
    ("temp = 125\n", "", "corner slow_3p00V_125C has no number temp"),
    ('name = "slow_3p00V_125C"\n', "", "a \\[\\[corner\\]\\] has no name"),
    ('name = "slow_3p00V_125C"', 'name = ""', "a \\[\\[corner\\]\\] has no name"),
], ids=["nokit process", "upper case process", "no process", "no vdd", "vdd text", "vdd bool", "no temp",
        "no name", "empty name"])
def test_bad_entry(folder, old, new, message):
    text = (folder / "limits.toml").read_text()
    assert old in text
    (folder / "limits.toml").write_text(text.replace(old, new))
    with pytest.raises(CornerError, match=message):
        load(folder / "main.toml", root=folder)


def test_bad_entry_names_its_file(folder):
    text = (folder / "limits.toml").read_text().replace('process = "ss"', 'process = "nokit"')
    (folder / "limits.toml").write_text(text)
    with pytest.raises(CornerError, match="limits.toml: corner slow_3p00V_125C"):
        load(folder / "main.toml", root=folder)


def test_no_corner(tmp_path):
    (tmp_path / "main.toml").write_text('[library]\ncells = ["tehvrow_inv_x1"]\n')
    with pytest.raises(CornerError, match="main.toml and its includes define no \\[\\[corner\\]\\]"):
        load(tmp_path / "main.toml", root=tmp_path)


def test_empty_include(tmp_path):
    (tmp_path / "main.toml").write_text('include = "limits.toml"\n')
    (tmp_path / "limits.toml").write_text("")
    with pytest.raises(CornerError, match="define no \\[\\[corner\\]\\]"):
        load(tmp_path / "main.toml", root=tmp_path)


def test_garbled_toml(cases, tmp_path):
    shutil.copy(cases / "corners" / "garbled.toml", tmp_path / "garbled.toml")
    with pytest.raises(CornerError, match="garbled.toml is not valid TOML"):
        load(tmp_path / "garbled.toml", root=tmp_path)


def test_garbled_include(cases, folder):
    shutil.copy(cases / "corners" / "garbled.toml", folder / "limits.toml")
    with pytest.raises(CornerError, match="limits.toml is not valid TOML"):
        load(folder / "main.toml", root=folder)


# a single [corner] table in place of an array of tables is an easy slip
@pytest.mark.parametrize("text, message", [
    ('include = 3\n', "include"),
    ('[corner]\nname = "typ_3p30V_25C"\nprocess = "tt"\nvdd = 3.3\ntemp = 25\n', "corner"),
    ('corner = ["typ_3p30V_25C"]\n', "corner"),
], ids=["include number", "corner table", "corner names"])
def test_garbled_structure(tmp_path, text, message):
    (tmp_path / "main.toml").write_text(text)
    with pytest.raises(CornerError, match=message):
        load(tmp_path / "main.toml", root=tmp_path)


def test_missing_include(folder):
    (folder / "limits.toml").unlink()
    with pytest.raises(CornerError, match="cannot read .*limits.toml"):
        load(folder / "main.toml", root=folder)


def test_missing_configuration(tmp_path):
    with pytest.raises(CornerError, match="cannot read .*absent.toml"):
        load(tmp_path / "absent.toml", root=tmp_path)


# typical
def test_typical():
    assert typical([SLOW, TYPICAL]) == TYPICAL
    assert typical([TYPICAL, SLOW]) == TYPICAL


def test_typical_of_signoff(root):
    assert typical(load(root / "signoff" / "tehvrow.toml", root)) == TYPICAL


@pytest.mark.parametrize("found, message", [
    ([SLOW], "0 corners have process tt"),
    ([], "0 corners have process tt"),
    ([TYPICAL, SLOW, Corner("typ_3p00V_125C", "tt", 3.0, 125.0)], "2 corners have process tt"),
], ids=["none", "empty", "two"])
def test_typical_not_one(found, message):
    with pytest.raises(CornerError, match=message):
        typical(found)


# the cells of a configuration
def test_library_cells_of_the_first_release(root):
    cells = library_cells(root / "signoff" / "tehvrow_first.toml")
    assert cells == ["tehvrow_inv_x1", "tehvrow_buf_tp", "tehvrow_buf_dp", "tehvrow_tap", "tehvrow_fill_x1",
                     "tehvrow_fill_x2", "tehvrow_fill_x4"]
    assert set(cells) < set(library_cells(root / "signoff" / "tehvrow.toml"))


@pytest.mark.parametrize("text, message", [
    ("", "cells must be a list of cell names"),
    ("[library]\n", "cells must be a list of cell names"),
    ("[library]\ncells = []\n", "cells must be a list of cell names"),
    ("[library]\ncells = ['a', 3]\n", "cells must be a list of cell names"),
    ("[library]\ncells = ['a', 'b', 'a']\n", "names a cell twice"),
    ("[library\ncells = ['a']\n", "is not valid TOML"),
], ids=["no library", "no cells", "empty", "not a name", "twice", "garbled"])
def test_library_cells_refused(tmp_path, text, message):
    path = tmp_path / "config.toml"
    path.write_text(text)
    with pytest.raises(CornerError, match=message):
        library_cells(path)


def test_library_cells_missing_file(tmp_path):
    with pytest.raises(CornerError, match="cannot read"):
        library_cells(tmp_path / "none.toml")
