"""Picture of a GDS layout, drawn with the kit's KLayout layer colours."""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    print(f"picture: writing {png}")
    view.save_image(png, 900, 640)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
