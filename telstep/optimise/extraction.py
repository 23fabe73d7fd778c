import os
import subprocess


class ExtractionError(RuntimeError):
    pass


def extract(cells, work, gds, schematics):
    """Cells already drawn into gds/ and written into schematics/, extracted by signoff with "rc" in the work
    folder: cell -> netlist text."""
    config = os.path.join(work, "cells.toml")
    with open(config, "w") as stream:
        stream.write('kind = "analog"\nkit = "ihp-sg13g2"\n[library]\n'
                     f'cells = [{", ".join(repr(cell) for cell in cells)}]\n'
                     f'layout = "{gds}/{{cell}}.gds"\nschematic = "{schematics}/{{cell}}.spice"\nparasitics = "rc"\n')
    run = subprocess.run(["signoff", "extract", config, *cells], cwd=work, capture_output=True, text=True)
    if run.returncode != 0:
        raise ExtractionError(f"signoff extract failed:\n{run.stdout}{run.stderr}")
    found = {}
    for cell in cells:
        path = os.path.join(work, "build", "extracted", f"{cell}.spice")
        try:
            with open(path) as stream:
                found[cell] = stream.read()
        except OSError as error:
            raise ExtractionError(f"no extraction of {cell} at {path}") from error
    return found
