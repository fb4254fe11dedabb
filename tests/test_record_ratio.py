"""Reader of the ratio bench's sweep file."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import record_ratio  # noqa: E402


def write_sweep(path, rows):
    path.write_text("".join(f" {t:.10e}  {r:.10e}  {t:.10e}  {e:.10e} \n" for t, r, e in rows))


def test_reads_known_sweep(tmp_path):
    rows = [(float(t), 3.8 + 0.01 * t, 0.002 * t - 0.05) for t in range(71)]
    write_sweep(tmp_path / "sweep.txt", rows)
    read = record_ratio.read_sweep(tmp_path / "sweep.txt")
    assert read[27] == pytest.approx((27.0, 4.07, 0.004))
    assert read[70][2] == pytest.approx(0.09)


def test_short_sweep_fails(tmp_path):
    write_sweep(tmp_path / "sweep.txt", [(float(t), 3.8, 0.0) for t in range(60)])
    with pytest.raises(ValueError):
        record_ratio.read_sweep(tmp_path / "sweep.txt")


def test_garbled_line_fails(tmp_path):
    rows = [(float(t), 3.8, 0.0) for t in range(71)]
    write_sweep(tmp_path / "sweep.txt", rows)
    text = (tmp_path / "sweep.txt").read_text().replace(" 3.8000000000e+00", " nan-ish", 1)
    (tmp_path / "sweep.txt").write_text(text)
    with pytest.raises(ValueError):
        record_ratio.read_sweep(tmp_path / "sweep.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        record_ratio.read_sweep(tmp_path / "absent.txt")
