import argparse
import os

from klayout import db, lay


def main():
    parser = argparse.ArgumentParser(description="render a GDS cell to a small PNG with the kit's layer colours")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--height", type=int, default=420)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # the kit's layer properties hide some layers by default: show every drawn layer
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = True
        layer.next()

    view.save_image(args.png, args.width, args.height)


if __name__ == "__main__":
    main()
