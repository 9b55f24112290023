import re
from pathlib import Path

import pytest

RUNS = Path(__file__).resolve().parent.parent / "runs"

# a path from the file system's root, after a space, quote, bracket or equals sign
ABSOLUTE = re.compile(r"(?:^|[\s`'\"(\[=])(/[A-Za-z0-9_.+-]+(?:/[A-Za-z0-9_.+-]*)+)")


def absolute_paths(text):
    return [match.group(1) for match in ABSOLUTE.finditer(text)]


def records(folder):
    found = sorted(path for path in Path(folder).rglob("*") if path.is_file())
    if not found:
        raise FileNotFoundError(f"{folder}: no records")
    return found


def test_no_record_names_an_absolute_path():
    offenders = {str(path.relative_to(RUNS)): absolute_paths(path.read_text())
                 for path in records(RUNS)}
    assert {name: paths for name, paths in offenders.items() if paths} == {}


@pytest.mark.parametrize("line", [
    "The point was written to `/work/main/design/csdac8.toml`.",
    "/tmp/build/size/record failed",
    "cell = \"/opt/pdk/ihp-sg13g2/libs.tech\"",
    "see (/root/x/y)",
    "wrote /a/b",
])
def test_absolute_path_is_found(line):
    assert absolute_paths(line)


@pytest.mark.parametrize("line", [
    "The point was written to `design/csdac8.toml`.",
    "sink 6.95/1.6 um, 1.5 fF/um2, Mlift 1/1 um",
    "runs/vbias_size.md and build/size/record",
    "a ratio of 4 / 3",
    "",
])
def test_relative_path_or_ratio_passes(line):
    assert absolute_paths(line) == []


def test_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        records(tmp_path)
    with pytest.raises(FileNotFoundError):
        records(tmp_path / "missing")
