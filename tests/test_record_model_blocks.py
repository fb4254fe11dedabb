"""Reader of the model bench's block files for the datasheet."""
import json
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import record_model_blocks  # noqa: E402


def write_blocks(path, rings, bank):
    path.write_text(json.dumps({"rings": rings, "trim": {"bank_f": bank, "swing_per_f": 1e12}}))


def test_reads_known_blocks(tmp_path):
    rings = [{"temp": 0.0, "f2f1": 1.0, "i2i1": 4.0}, {"temp": 70.0, "f2f1": 1.1, "i2i1": 4.5}]
    bank = [1e-15 * code for code in range(32)]
    write_blocks(tmp_path / "c.json", rings, bank)
    read_rings, read_bank, swing = record_model_blocks.read_blocks(tmp_path / "c.json")
    assert read_rings[1]["i2i1"] == 4.5
    assert swing * (read_bank[17] - read_bank[16]) == pytest.approx(1e-3)


def test_short_bank_fails(tmp_path):
    write_blocks(tmp_path / "c.json", [{"temp": 0, "f2f1": 1, "i2i1": 4}] * 2, [0.0] * 16)
    with pytest.raises(ValueError):
        record_model_blocks.read_blocks(tmp_path / "c.json")


def test_ring_without_ratio_fails(tmp_path):
    write_blocks(tmp_path / "c.json", [{"temp": 0, "f2f1": 1, "i2i1": 4}, {"temp": 70, "f2f1": 0, "i2i1": 4}],
                 [0.0] * 32)
    with pytest.raises(ValueError):
        record_model_blocks.read_blocks(tmp_path / "c.json")


def test_garbled_file_fails(tmp_path):
    (tmp_path / "c.json").write_text("{rings: ")
    with pytest.raises(json.JSONDecodeError):
        record_model_blocks.read_blocks(tmp_path / "c.json")
