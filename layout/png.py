"""A small PNG of a drawn cell's layout, for the README and the datasheet (make layout-png).

KLayout's LayoutView draws the GDS that layout/CELL.tcl wrote, with the kit's layer colours
(sky130A.lyp), all hierarchy levels shown, fitted to the cell.

    $PYTHON_EXE layout/png.py GDS LYP OUT.png [WIDTH]

$PYTHON_EXE is the Python that carries the klayout module on this machine. Exits non-zero on a
missing input or an empty layout.
"""
import sys
from pathlib import Path


def main(argv):
    if len(argv) not in (4, 5):
        print("usage: layout/png.py GDS LYP OUT.png [WIDTH]", file=sys.stderr)
        return 2
    gds, lyp, out = (Path(a) for a in argv[1:4])
    width = int(argv[4]) if len(argv) == 5 else 640
    for path in (gds, lyp):
        if not path.is_file():
            print(f"layout/png.py: no file {path}", file=sys.stderr)
            return 1
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.load_layer_props(str(lyp))
    view.max_hier()
    cell = view.active_cellview().cell
    if cell is None or cell.bbox().empty():
        print(f"layout/png.py: {gds} holds no drawn cell", file=sys.stderr)
        return 1
    view.zoom_fit()
    box = cell.dbbox()
    height = max(120, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(str(out), width, min(height, 2 * width))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
