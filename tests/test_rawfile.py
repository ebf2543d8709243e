import shutil
import subprocess
from pathlib import Path

import pytest

from doublet_meas import measure, rawfile

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    """The RC low-pass deck of tests/cases, simulated by ngspice into a fresh folder."""
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "rc_lowpass.sp", folder)
    subprocess.run(["ngspice", "-b", "rc_lowpass.sp"], cwd=folder, check=True, capture_output=True)
    return folder / "rc_lowpass.raw"


def test_rc_lowpass_corner_from_its_raw_file(rc_raw):
    data = rawfile.vectors(rc_raw, "ac")
    corner = measure.corner_frequency(data["frequency"].real, data["v(out)"])
    assert corner == pytest.approx(159.155e3, rel=2e-3)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read_raw(tmp_path / "absent.raw")


def test_empty_raw_file_fails(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read_raw(empty)


@pytest.mark.parametrize("keep", [0.3, 0.9, 0.999])
def test_truncated_raw_file_fails(tmp_path, rc_raw, keep):
    source = rc_raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(source[: int(len(source) * keep)])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read_raw(cut)


def test_garbled_header_fails(tmp_path, rc_raw):
    source = rc_raw.read_bytes()
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(source.replace(b"No. Points:", b"No Points", 1))
    with pytest.raises(rawfile.RawFileError):
        rawfile.read_raw(garbled)


def test_ascii_raw_file(tmp_path):
    text = (
        "Title: two points\nDate: x\nPlotname: Transient Analysis\nFlags: real\n"
        "No. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n"
        "Values:\n 0\t0.0\n\t1.5\n 1\t1e-9\n\t2.5\n"
    )
    path = tmp_path / "a.raw"
    path.write_text(text)
    data = rawfile.vectors(path)
    assert list(data["v(a)"]) == [1.5, 2.5]
    path.write_text(text[:-5])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read_raw(path)
