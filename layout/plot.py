"""Plot of the drawn ring core, doc/plots/layout_ring_core.png, from its GDS."""

import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, back to front: GDS layer, datatype, fill colour
LAYERS = [
    (64, 20, 0xd0e0ff),  # nwell
    (65, 20, 0x40a040),  # diffusion
    (66, 20, 0xd04040),  # poly
    (67, 20, 0xa060c0),  # local interconnect
    (68, 20, 0x4060e0),  # metal1
    (69, 20, 0xe0a020),  # metal2
    (70, 20, 0x20b0b0),  # metal3
]


def main(gds_path, png_path):
    print(f"plot: reading {gds_path}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds_path)
    view.max_hier()

    # Draw only the layers that tell the floorplan
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1 if layer in (64, 65) else 2
        view.insert_layer(view.end_layers(), props)
    labels = lay.LayerPropertiesNode()
    labels.source = "*/5@1"
    labels.frame_color = 0x000000
    view.insert_layer(view.end_layers(), labels)

    view.zoom_fit()
    view.save_image(png_path, 1000, 720)
    print(f"plot: wrote {png_path}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
