"""Block simulation data"""

import json
import math
from pathlib import Path

RING_TEMPERATURES = (0.0, 20.0, 40.0, 60.0, 70.0)
RING_KEYS = ("temp", "f1", "f2", "f2f1", "i1", "i2", "i2i1", "charge1", "charge2")


class BlockDataError(ValueError):
    pass


def _finite(value, where):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise BlockDataError(f"{where} is not a number") from None
    if not math.isfinite(number):
        raise BlockDataError(f"{where} is not finite")
    return number


def _series(data, key, where, length=None):
    values = data.get(key)
    if not isinstance(values, list) or (length is not None and len(values) != length):
        raise BlockDataError(f"{where}.{key} is missing or has the wrong length")
    return [_finite(value, f"{where}.{key}") for value in values]


def check(blocks):
    """Raise BlockDataError unless every figure that the model reads is present, finite and in range."""
    if not isinstance(blocks, dict):
        raise BlockDataError("block data is not a table")
    for key in ("corner", "dc", "rings", "trim", "kit_law", "noise"):
        if key not in blocks:
            raise BlockDataError(f"block data lacks {key}")
    for key in ("vref2", "delay_share1"):
        _finite(blocks.get(key), key)

    dc = blocks["dc"]
    temp = _series(dc, "temp", "dc")
    if len(temp) < 2 or temp[0] > 0 or temp[-1] < 70 or any(b <= a for a, b in zip(temp, temp[1:])):
        raise BlockDataError("dc.temp does not rise from 0 to 70 C")
    for key in ("i1", "i2", "vds1"):
        if any(value <= 0 for value in _series(dc, key, "dc", len(temp))):
            raise BlockDataError(f"dc.{key} holds a value that is not positive")

    rings = blocks["rings"]
    if not isinstance(rings, list) or tuple(ring.get("temp") for ring in rings) != RING_TEMPERATURES:
        raise BlockDataError(f"rings are not at {RING_TEMPERATURES} C")
    for ring in rings:
        for key in RING_KEYS:
            if _finite(ring.get(key), f"rings.{key}") <= 0 and key != "temp":
                raise BlockDataError(f"rings.{key} at {ring['temp']} C is not positive")

    trim = blocks["trim"]
    bank = _series(trim, "bank_f", "trim", 32)
    if any(value < 0 for value in bank):
        raise BlockDataError("trim.bank_f holds a negative capacitance")
    if _finite(trim.get("swing_per_f"), "trim.swing_per_f") <= 0:
        raise BlockDataError("the period does not grow with trim capacitance")

    law = blocks["kit_law"]
    if _finite(law.get("a_bulk"), "kit_law.a_bulk") <= 0:
        raise BlockDataError("kit_law.a_bulk is not positive")
    _finite(law.get("offset"), "kit_law.offset")

    noise = blocks["noise"]
    for key in ("period_sigma1", "period_sigma2", "f2f1"):
        if _finite(noise.get(key), f"noise.{key}") <= 0:
            raise BlockDataError(f"noise.{key} is not positive")
    return blocks


def load(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BlockDataError(f"{path}: {error}") from None
    try:
        blocks = json.loads(text)
    except json.JSONDecodeError as error:
        raise BlockDataError(f"{path}: {error}") from None
    return check(blocks)


def save(blocks, path):
    check(blocks)
    Path(path).write_text(json.dumps(blocks, indent=1) + "\n")
