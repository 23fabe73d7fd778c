import os
import tomllib

LIMITS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "signoff", "dsa.limits.toml")
NAMES = ("tt", "ss_hot", "ff_cold")


class CornerError(ValueError):
    pass


def load(path=LIMITS):
    """The specification's corners by name, as the locked limits give them."""
    try:
        with open(path, "rb") as stream:
            listed = tomllib.load(stream).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"can't read corners from {path}: {error}") from error
    corners = {}
    for corner in listed:
        missing = {"name", "process", "vdd", "temp"} - set(corner)
        if missing:
            raise CornerError(f"{path}: a corner without {', '.join(sorted(missing))}")
        corners[corner["name"]] = dict(corner, res=corner.get("res", "typ"), cap=corner.get("cap", "typ"))
    if set(NAMES) - set(corners):
        raise CornerError(f"{path}: corners {', '.join(sorted(set(NAMES) - set(corners)))} missing")
    return corners


def spec_rows(path=LIMITS):
    """The specification's rows, as the locked limits list them."""
    try:
        with open(path, "rb") as stream:
            listed = tomllib.load(stream).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"can't read {path}: {error}") from error
    return listed
