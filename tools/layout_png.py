# ==============================================================================
# layout_png.py   Layout picture with the kit's layer colours
# ==============================================================================

import os
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"


def render(gds, png, comment, width=800, margin=5.0, colours=None):
    """Plot of the top cell; the generator goes in the PNG's own text chunk."""
    import klayout.lay as klay
    from PIL import Image, PngImagePlugin

    view = klay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KIT / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.cellview(0).cell.dbbox().enlarged(margin, margin)
    height = int(width * box.height() / box.width())
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)

    note = PngImagePlugin.PngInfo()
    note.add_text("Comment", comment)
    image = Image.open(png)
    if colours:
        image.convert("RGB").quantize(colors=colours).save(png, pnginfo=note, optimize=True)
    else:
        image.save(png, pnginfo=note)
    return png.stat().st_size
