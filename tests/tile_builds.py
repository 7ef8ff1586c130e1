"""The block's tiles and gm_ota built in Magic, for the tests that compare them with their arithmetic."""

from cual import gm_ota
from cual.layout import magic, tiles


def built(folder, schematic_text, design):
    """{cell: (box from the placing arithmetic, built GDS)} of each tile and of gm_ota."""
    made = {name: (tile.box, magic.magic_gds(name, tile.script, folder, magic.TILES_LIBRARY))
            for name, tile in tiles.block_tiles(schematic_text).items()}
    _, devices = magic.netlist_devices(gm_ota.schematic(design))
    stack = tiles.gm_ota(devices, gm_ota.HEADER)
    made["gm_ota"] = (stack.box, magic.magic_gds("gm_ota", stack.script, folder, magic.TILES_LIBRARY))
    return made
