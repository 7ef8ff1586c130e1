"""The row placer's script: rows of kit-generator devices, tracks and trunks (rows.tcl), which bias_trim uses."""

from __future__ import annotations

from pathlib import Path

from jinja2 import Environment, PackageLoader, StrictUndefined

from cual.layout import magic

# Magic's generator alternates a fingered device's gate contacts top and bottom below this length.
MIN_FINGERED_L = 0.26


def tcl_list(*items) -> str:
    return "{" + " ".join(str(item) for item in items) + "}"


def script(cell: str, header: str, rows: dict) -> str:
    environment = Environment(loader=PackageLoader("cual", "templates"), undefined=StrictUndefined,
                              keep_trailing_newline=True, trim_blocks=False)
    return environment.get_template("rows.tcl.j2").render(cell=cell, header=header, **rows)


def build_gds(cell: str, script_text: str, out_dir: Path, library: Path = magic.ROWS_LIBRARY) -> Path:
    return magic.magic_gds(cell, script_text, out_dir, library)
