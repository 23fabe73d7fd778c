import json
import math

NAMES = ("name", "body", "ring", "substrate")
SIDE_TOLERANCE_UM = 0.001       # boxes and sides both sit on the 5 nm grid


class RecordError(ValueError):
    pass


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check(record, source):
    """One generator record of a drawn isolbox: its nets, its outer box in um and its l x w."""
    if not isinstance(record, dict) or not all(isinstance(record.get(key), str) for key in NAMES):
        raise RecordError(f"{source}: garbled isolbox record {record!r}")
    box = record.get("box")
    if (not isinstance(box, list) or len(box) != 4 or not all(_number(v) for v in box)
            or not (box[0] < box[2] and box[1] < box[3])):
        raise RecordError(f"{source}: isolbox {record['name']} has a garbled box {box!r}")
    block = record.get("pwell_block_um", 0.0)
    if not (_number(block) and block >= 0):
        raise RecordError(f"{source}: isolbox {record['name']} has a garbled pwell_block_um {block!r}")
    sides = (record.get("l_um"), record.get("w_um"))
    if not all(_number(v) and v > 0 for v in sides):
        raise RecordError(f"{source}: isolbox {record['name']} has a garbled l_um or w_um {sides!r}")

    # l runs along x and w along y, as the PCell draws them
    drawn = (box[2] - box[0], box[3] - box[1])
    if any(abs(side - length) > SIDE_TOLERANCE_UM for side, length in zip(sides, drawn)):
        raise RecordError(f"{source}: isolbox {record['name']} is recorded as {sides[0]:g} x {sides[1]:g} um "
                          f"on a box of {drawn[0]:.3f} x {drawn[1]:.3f} um")
    return record


def read(path):
    """Every isolbox record of one drawn cell, each checked against its box."""
    try:
        with open(path) as stream:
            records = json.load(stream)
    except (OSError, ValueError) as error:
        raise RecordError(f"can't read isolbox records {path}: {error}") from error
    if not isinstance(records, list):
        raise RecordError(f"{path}: expected a list of isolbox records")
    for record in records:
        check(record, path)
    names = [record["name"] for record in records]
    if len(set(names)) != len(names):
        raise RecordError(f"{path}: repeated isolbox names")
    return records
