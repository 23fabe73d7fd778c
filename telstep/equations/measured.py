import os
import tomllib

import numpy as np

LEAD_KEYS = ("lead_a_ph", "lead_z_ph", "lead_a_ohm", "lead_z_ohm", "a_ff", "z_ff", "az_ff")
DATA = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cell_data.toml")


class CellDataError(ValueError):
    pass


def load(path=DATA):
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CellDataError(f"can't read the cell data {path}: {error}") from error
    for group in ("port", "lead", "block", "correction"):
        if not isinstance(data.get(group), dict):
            raise CellDataError(f"{path}: no [{group}] tables")
    for group in ("port", "lead"):
        for cell, values in data[group].items():
            for key, value in values.items():
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= 0:
                    raise CellDataError(f"{path}: {group}.{cell}.{key} is not a number of zero or more")
    tables = [(f"block.{cell}.{state}.{variant}", values) for cell, states in data["block"].items()
              for state, variants in states.items() for variant, values in variants.items()]
    tables += [(f"correction.{cell}.{corner}", values) for cell, corners in data["correction"].items()
               for corner, values in corners.items()]
    for key, values in tables:
        try:
            g, c = np.array(values["g_ms"], float), np.array(values["c_ff"], float)
        except (KeyError, TypeError, ValueError):
            raise CellDataError(f"{path}: {key} needs g_ms and c_ff matrices") from None
        if g.ndim != 2 or g.shape[0] != g.shape[1] or c.shape != g.shape or not np.all(np.isfinite(g)) \
                or not np.all(np.isfinite(c)):
            raise CellDataError(f"{path}: {key} is not a square matrix of numbers")
    return data


def value(data, group, cell, key, path=DATA):
    try:
        return data[group][cell][key]
    except KeyError:
        raise CellDataError(f"{path}: no {group}.{cell}.{key}") from None


def block(data, cell, state, corner, junctions, path=DATA):
    """G (S) and C (F) of one switch cell's state at a corner."""
    variant = f"{corner}_{'junctions' if junctions else 'bare'}"
    try:
        values = data["block"][cell][state][variant]
    except KeyError:
        raise CellDataError(f"{path}: no block.{cell}.{state}.{variant}") from None
    return np.array(values["g_ms"]) * 1e-3, np.array(values["c_ff"]) * 1e-15


def correction(data, cell, corner, path=DATA):
    """G (S) and C (F) that a T's extraction adds to its parts at a corner."""
    try:
        values = data["correction"][cell][corner]
    except KeyError:
        raise CellDataError(f"{path}: no correction.{cell}.{corner}") from None
    return np.array(values["g_ms"]) * 1e-3, np.array(values["c_ff"]) * 1e-15
