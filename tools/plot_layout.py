# Combiner layout picture

import os
import sys
from pathlib import Path

import klayout.lay as lay


def main():
    gds, png = sys.argv[1], sys.argv[2]
    layers = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

    # show every level of the hierarchy in the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()

    # write a small picture for the documents
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(png, 1200, 560)
    print(f"layout-plot: wrote {png}")


if __name__ == "__main__":
    main()
