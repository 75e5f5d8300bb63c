"""Generates doc/layout.png: the drawn rx_afe and rx_vddr from build/gds, in the kit's layer colours.

Run by make layout-plot after make layout.
"""

import argparse
import os
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
PIXELS_PER_UM = 6


class LayoutError(Exception):
    pass


def outline(path, cell):
    """The cell's width and height in um, from its GDS."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    if top is None or top.bbox().empty():
        raise LayoutError(f"{path} has no drawn cell {cell}")
    box = top.dbbox()
    return box.width(), box.height()


def render(path, cell, image):
    width, height = outline(path, cell)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(str(path))
    view.load_layer_props(str(PROPERTIES))
    view.select_cell_path([view.cellview(0).layout().cell(cell).cell_index()], 0)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(image), max(200, int(width * PIXELS_PER_UM)), max(200, int(height * PIXELS_PER_UM)))
    return width, height


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default=str(ROOT / "build/gds"))
    parser.add_argument("--out", default=str(ROOT / "doc/layout.png"))
    args = parser.parse_args()
    if not PROPERTIES.is_file():
        raise LayoutError(f"no layer properties at {PROPERTIES}")

    cells = ["rx_afe", "rx_vddr"]
    with tempfile.TemporaryDirectory() as folder:
        figure, axes = plt.subplots(1, len(cells), figsize=(8, 4),
                                    gridspec_kw={"width_ratios": [1, 2]})
        for axis, cell in zip(axes, cells):
            image = Path(folder) / f"{cell}.png"
            width, height = render(Path(args.gds) / f"{cell}.gds", cell, image)
            axis.imshow(mpimg.imread(image), extent=(0, width, 0, height))
            axis.set_title(f"{cell}, {width:.1f} x {height:.1f} um")
            axis.set_xlabel("um")
        figure.tight_layout()
        figure.savefig(args.out, dpi=90)

    # a 64-colour palette keeps the committed PNG small
    Image.open(args.out).convert("RGB").quantize(colors=64).save(args.out, optimize=True)


if __name__ == "__main__":
    main()
