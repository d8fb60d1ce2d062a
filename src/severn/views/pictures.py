# ----------------------------------------------------------------------------
# pictures.py    KLayout pictures of the built cells
# ----------------------------------------------------------------------------

import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from severn import params, tech

WIDTH        = 800                 # pixels
MOST_HEIGHT  = 1000                # pixels
LEAST_HEIGHT = 200                 # pixels
MARGIN       = 0.03                # of the cell's longer side
RULER_BAND   = 0.045               # of the cell's longer side, for the scale bar
BACKGROUND   = "#ffffff"
INK          = "#000000"
TEXT_FONT    = 2                   # KLayout's Hershey sans serif
TEXT_SIZE    = 0.2                 # um, for labels drawn without a size

# The kit draws the implant and threshold layers opaque over every device, so
# they are hidden to let the diffusion, gates and contacts show through.
HIDDEN = {
    (93, 44):  "nsdm",
    (94, 20):  "psdm",
    (125, 44): "lvtn",
    (78, 44):  "hvtp",
    (95, 20):  "npc",
}


class Unrenderable(Exception):
    pass


# ---------------------------------- inputs ----------------------------------

def configured_cells(config):
    path = Path(config)
    try:
        with path.open("rb") as file:
            settings = tomllib.load(file)
    except OSError as error:
        raise Unrenderable(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise Unrenderable(f"{path} is not TOML: {error}") from None
    library = settings.get("library")
    cells = library.get("cells") if isinstance(library, dict) else None
    if not isinstance(cells, list) or not cells or not all(isinstance(c, str) for c in cells):
        raise Unrenderable(f"{path} lists no cells under [library].cells")
    return cells


def read_layout(path):
    if not path.is_file():
        raise Unrenderable(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unrenderable(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unrenderable(f"{path} holds {len(tops)} top cells, not one")
    if tops[0].bbox().empty():
        raise Unrenderable(f"{path}: top cell {tops[0].name} is empty")
    return layout


# --------------------------------- picture ----------------------------------

def frame(box):
    """The cell's box in um with a margin, and room below for the scale bar."""
    side = max(box.width(), box.height())
    margin = MARGIN * side
    return db.DBox(box.left - margin, box.bottom - margin - RULER_BAND * side,
                   box.right + margin, box.top + margin)


def height_for(box, width):
    height = round(width * box.height() / box.width())
    return max(LEAST_HEIGHT, min(MOST_HEIGHT, height))


def render(gds, png, properties, width=WIDTH):
    """Write the single top cell of GDS to PNG and return (width, height)."""
    layout = read_layout(gds)
    window = frame(layout.top_cell().dbbox())
    height = height_for(window, width)

    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("text-color", INK)
    view.set_config("text-font", str(TEXT_FONT))
    view.set_config("default-text-size", str(TEXT_SIZE))
    view.set_config("grid-style1", "invisible")
    view.set_config("grid-ruler-color", INK)
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))

    for node in view.each_layer():
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False

    view.max_hier()
    view.zoom_box(window)
    view.save_image(str(png), width, height)
    return width, height


# ---------------------------------- command ---------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m severn.views.pictures",
                                     description="Render GDS_FOLDER/CELL.gds to OUT_FOLDER/CELL.png.")
    parser.add_argument("gds", metavar="GDS_FOLDER", type=Path)
    parser.add_argument("out", metavar="OUT_FOLDER", type=Path)
    parser.add_argument("cells", metavar="CELL", nargs="*",
                        help="cells to render, by default [library].cells of the config")
    parser.add_argument("--config", default="signoff/sram16.toml")
    parser.add_argument("--width", type=int, default=WIDTH, help="pixels")
    return parser.parse_args(argv)


def main(argv):
    options = arguments(argv)
    if options.width < 1:
        print("pictures: --width must be positive", file=sys.stderr)
        return 2
    try:
        properties = tech.layer_properties()
        names = options.cells or configured_cells(options.config)
    except (tech.UnknownKit, Unrenderable) as error:
        print(f"pictures: {error}", file=sys.stderr)
        return 2
    unknown = [n for n in names if n not in params.CELLS]
    if unknown:
        print(f"pictures: unknown cells: {', '.join(unknown)}", file=sys.stderr)
        return 2

    options.out.mkdir(parents=True, exist_ok=True)
    failed = 0
    for name in names:
        png = options.out / f"{name}.png"
        try:
            width, height = render(options.gds / f"{name}.gds", png, properties, options.width)
        except Unrenderable as error:
            print(f"FAIL {name}: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"wrote {png} ({width} x {height} pixels)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
