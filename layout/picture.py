"""PNG of a drawn layout with the kit's layer colours, for the documents."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

PROPERTIES = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def properties():
    """The kit's layer properties under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise ValueError("PDK_ROOT is unset: set it to the folder that holds ihp-sg13g2")
    path = Path(root) / PROPERTIES
    if not path.is_file():
        raise ValueError(f"PDK_ROOT is {root}, which holds no {PROPERTIES}")
    return path


def draw(gds, png, width):
    if not Path(gds).is_file():
        raise ValueError(f"{gds} is missing: run 'make layout' first")
    colours = properties()
    view = lay.LayoutView()
    try:
        view.load_layout(str(gds))
    except RuntimeError as error:
        raise ValueError(f"{gds} cannot be read as a layout ({str(error).splitlines()[0]})") from None
    view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise ValueError(f"{gds} holds nothing to draw")

    # the picture is drawn beside its target and renamed onto it, so a failed run keeps the old one
    png = Path(png)
    part = png.with_name(f"{png.stem}.part{png.suffix}")
    try:
        view.save_image(str(part), width, round(width * box.height() / box.width()))
        os.replace(part, png)
    finally:
        part.unlink(missing_ok=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()
    try:
        draw(args.gds, args.png, args.width)
    except (ValueError, OSError) as error:
        sys.exit(f"picture: {error}")


if __name__ == "__main__":
    main()
