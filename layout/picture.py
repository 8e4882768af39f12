"""Layout picture"""

import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [
    ((64, 20), "#f0e0c0"),   # nwell
    ((65, 20), "#40c040"),   # diffusion
    ((66, 20), "#d04040"),   # poly
    ((67, 20), "#a080ff"),   # li
    ((68, 20), "#4060ff"),   # met1
    ((69, 20), "#ff60ff"),   # met2
    ((70, 20), "#40e0e0"),   # met3
    ((89, 44), "#ffa040"),   # capm
    ((71, 20), "#e0e040"),   # met4
    ((72, 20), "#a0a0a0"),   # met5
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 0
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().bbox()
    width = 1200
    height = max(200, min(1600, round(width * box.height() / max(box.width(), 1))))
    view.save_image(png, width, height)
    print(f"picture: wrote {png}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
