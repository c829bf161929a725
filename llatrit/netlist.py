"""Cell netlists from a sizing, through the jinja2 templates."""

import dataclasses
from pathlib import Path

import jinja2

from . import dense, sizing as sizing_module

CELLS = ("trit_buffer", "trit_cell")


def environment():
    return jinja2.Environment(loader=jinja2.PackageLoader("llatrit", "templates"), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def render(sizing, source, suffix=""):
    """{name: text} of trit_buffer and trit_cell, their names ending in suffix."""
    templates = environment()
    buffer, cell = f"trit_buffer{suffix}", f"trit_cell{suffix}"
    return {
        buffer: templates.get_template("trit_buffer.spice.j2").render(source=source, name=buffer, devices=sizing.buffer),
        cell: templates.get_template("trit_cell.spice.j2").render(source=source, name=cell, buffer=buffer,
                                                                  devices=sizing.access),
    }


def render_bodies(sizing, source):
    """{name: text} of trit_buffer with each of the eight body choices, named trit_buffer_CODE."""
    template = environment().get_template("trit_buffer.spice.j2")
    return {f"trit_buffer_{code}": template.render(source=f"{source} --bodies", name=f"trit_buffer_{code}",
                                                   devices=variant.buffer)
            for code, variant in sizing_module.body_variants(sizing)}


def render_tile(sizing, source):
    """{"trit_tile": text}: trit_cell flattened, with IN and OUT on X and each body on its untied well."""
    joined = {"IN": "X", "OUT": "X"}
    devices = [dataclasses.replace(device, drain=joined.get(device.drain, device.drain),
                                   gate=joined.get(device.gate, device.gate),
                                   source=joined.get(device.source, device.source),
                                   body="NW" if device.body == "VDD" else "SUB")
               for device in (*sizing.buffer, *sizing.access)]
    template = environment().get_template("trit_tile.spice.j2")
    return {"trit_tile": template.render(source=source, name="trit_tile", devices=devices)}


def emit(sizing_path, folder="cells", bodies=None, suffix="", block=None):
    """Write the cells' netlists into folder, the body variants of trit_buffer into bodies if given, and the
    schematics of the bare tile, trit_tile, of the 3 x 3 block of dense tiles, trit_tile_block, and of the 9 x 9
    tiling, trit_tiling, into block if given."""
    sizing = sizing_module.load(sizing_path)
    source = Path(sizing_path).as_posix()
    written = []
    cells = render(sizing, source)
    blocks = block and {**render_tile(sizing, source), "trit_tile_block": dense.block_netlist(cells),
                        "trit_tiling": dense.block_netlist(cells, 9, 9, "trit_tiling")}
    for target, texts in ((folder, render(sizing, source, suffix)), (bodies, bodies and render_bodies(sizing, source)),
                          (block, blocks)):
        if target is None:
            continue
        target = Path(target)
        target.mkdir(parents=True, exist_ok=True)
        for name, text in texts.items():
            path = target / f"{name}.spice"
            path.write_text(text)
            written.append(path)
    return written
