"""Planned drawings written as GDS with klayout.db, one cell a file."""

from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1.label": (8, 25), "Metal2.label": (10, 25), "Metal3.label": (30, 25),
    "Via3": (49, 0), "Metal4": (50, 0), "Metal4.label": (50, 25),
}


def write(drawing, folder, say=print):
    """One cell's GDS in folder; its outline as a drawn.toml section."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(drawing.name)
    layers = {name: layout.layer(*number) for name, number in LAYERS.items()}
    for layer, box in drawing.shapes:
        cell.shapes(layers[layer]).insert(db.DBox(box.left, box.bottom, box.right, box.top))
    for layer, text, x, y in drawing.labels:
        cell.shapes(layers[layer + ".label"]).insert(db.DText(text, db.DTrans(x, y)))
    path = Path(folder) / f"{drawing.name}.gds"
    layout.write(str(path))
    box = cell.dbbox()
    say(f"wrote {path}: {box.width():.3f} x {box.height():.3f} um, {box.width() * box.height():.1f} um2")
    return f"[{drawing.name}]\nwidth_um = {box.width():.3f}\nheight_um = {box.height():.3f}\n" \
           f"area_um2 = {box.width() * box.height():.4f}\n"
