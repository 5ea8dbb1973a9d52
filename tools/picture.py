"""A PNG of every cell GDS in a folder, drawn by KLayout with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

source, target = Path(sys.argv[1]), Path(sys.argv[2])
target.mkdir(parents=True, exist_ok=True)
properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
for gds in sorted(source.glob("*.gds")):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(target / f"{gds.stem}.png"), 800, 1600)
    print(target / f"{gds.stem}.png")
