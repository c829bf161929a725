"""Cell netlists from a sizing, through the jinja2 templates."""

from pathlib import Path

import jinja2

from . import sizing as sizing_module

CELLS = ("trit_buffer", "trit_cell")


def environment():
    return jinja2.Environment(loader=jinja2.PackageLoader("llatrit", "templates"), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def render(sizing, source):
    templates = environment()
    return {
        "trit_buffer": templates.get_template("trit_buffer.spice.j2").render(source=source, devices=sizing.buffer),
        "trit_cell": templates.get_template("trit_cell.spice.j2").render(source=source, devices=sizing.access),
    }


def emit(sizing_path, folder="cells"):
    sizing = sizing_module.load(sizing_path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in render(sizing, Path(sizing_path).as_posix()).items():
        path = folder / f"{name}.spice"
        path.write_text(text)
        written.append(path)
    return written
