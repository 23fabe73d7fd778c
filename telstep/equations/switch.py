import math
import os
import tomllib

DATA = os.path.join(os.path.dirname(os.path.abspath(__file__)), "switch_fit.toml")
EXTRACTED = os.path.join(os.path.dirname(os.path.abspath(__file__)), "switch_extracted.toml")
KEYS = ("ron_ohm_um", "ron_ohm", "coff_ff_per_um", "coff_ff")


class FitError(ValueError):
    pass


def _read(path, keys, what):
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FitError(f"can't read the {what} {path}: {error}") from error
    for corner, values in data.items():
        if not isinstance(values, dict) or set(values) != set(keys):
            raise FitError(f"{path}: [{corner}] must hold exactly {', '.join(keys)}")
        for name, value in values.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise FitError(f"{path}: [{corner}] {name} is not a finite number")
    return data


def load(path=DATA):
    return _read(path, KEYS, "switch fit")


def _coefficients(width_um, corner, path):
    if isinstance(width_um, bool) or not isinstance(width_um, (int, float)) or not width_um > 0 \
            or not math.isfinite(width_um):
        raise FitError(f"switch width must be a positive number of um, got {width_um!r}")
    data = load(path)
    if corner not in data:
        raise FitError(f"{path}: no fit for corner {corner}")
    return data[corner]


def ron_ohm(width_um, corner, path=DATA):
    values = _coefficients(width_um, corner, path)
    return values["ron_ohm_um"] / width_um + values["ron_ohm"]


def coff_ff(width_um, corner, path=DATA):
    values = _coefficients(width_um, corner, path)
    return values["coff_ff_per_um"] * width_um + values["coff_ff"]


# EXTRACTED CELLS
EXTRACTED_FIGURES = ("coff", "port_a", "port_z")
EXTRACTED_KEYS = ("ron_ohm_um", "ron_ohm") + tuple(f"{prefix}{figure}_{suffix}" for prefix in ("", "junction_")
                                                   for figure in EXTRACTED_FIGURES for suffix in ("ff_per_um", "ff"))


def load_extracted(path=EXTRACTED):
    return _read(path, EXTRACTED_KEYS, "extracted switch fit")


def extracted(width_um, corner, data, junctions=True):
    """Ron (ohm) and Coff and each port's capacitance to ground (fF) of the drawn switch at a width,
    with the isolbox junctions' share or without it."""
    if isinstance(width_um, bool) or not isinstance(width_um, (int, float)) or not width_um > 0 \
            or not math.isfinite(width_um):
        raise FitError(f"switch width must be a positive number of um, got {width_um!r}")
    if corner not in data:
        raise FitError(f"the extracted switch fit has no corner {corner}")
    values = data[corner]
    found = {"ron": values["ron_ohm_um"] / width_um + values["ron_ohm"]}
    for figure in EXTRACTED_FIGURES:
        found[figure] = values[f"{figure}_ff_per_um"] * width_um + values[f"{figure}_ff"]
        if junctions:
            found[figure] += values[f"junction_{figure}_ff_per_um"] * width_um + values[f"junction_{figure}_ff"]
    return found
