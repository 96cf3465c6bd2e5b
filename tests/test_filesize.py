# ---------------------------------------------------------------------------
# test_filesize.py: file size limit checker
# ---------------------------------------------------------------------------

import subprocess
import sys

import pytest

from hodder_lift.checks import filesize


def write(path, size):
    path.write_bytes(b"\0" * size)
    return path


def check(*folders):
    return subprocess.run([sys.executable, "-m", "hodder_lift.checks.filesize", *map(str, folders)],
                          capture_output=True, text=True)


def test_limit_is_50_kilobytes():
    assert filesize.LIMIT == 51200


def test_just_past_limit_fails(tmp_path):
    big = write(tmp_path / "big.gds", 51201)
    assert filesize.oversized([tmp_path]) == [(big, 51201)]
    result = check(tmp_path)
    assert result.returncode != 0
    assert "big.gds" in result.stderr


def test_exact_limit_passes(tmp_path):
    write(tmp_path / "edge.gds", 51200)
    assert filesize.oversized([tmp_path]) == []
    assert check(tmp_path).returncode == 0


@pytest.mark.parametrize("sizes", [(100, 60000), (60000, 100)])
def test_unequal_pair(tmp_path, sizes):
    first = write(tmp_path / "a.spice", sizes[0])
    second = write(tmp_path / "b.spice", sizes[1])
    big = first if sizes[0] > sizes[1] else second
    assert filesize.oversized([tmp_path]) == [(big, 60000)]
    result = check(tmp_path)
    assert result.returncode != 0
    assert big.name in result.stderr
    assert (second if big is first else first).name not in result.stderr


def test_missing_folder_fails(tmp_path):
    with pytest.raises(filesize.CheckError):
        filesize.oversized([tmp_path / "absent"])
    assert check(tmp_path / "absent").returncode != 0


def test_empty_folder_fails(tmp_path):
    with pytest.raises(filesize.CheckError):
        filesize.oversized([tmp_path])
    assert check(tmp_path).returncode != 0


def test_unreadable_file_fails(tmp_path):
    (tmp_path / "dangling.gds").symlink_to(tmp_path / "absent.gds")
    with pytest.raises(filesize.CheckError):
        filesize.oversized([tmp_path])
    assert check(tmp_path).returncode != 0
