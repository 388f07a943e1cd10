# Layout picture of the filled sequencer

import sys

import klayout.lay as lay

# Show the drawn layers and their filler, one colour a layer pair
LAYERS = [("Activ", 1, 0x00cc66), ("GatPoly", 5, 0xbf4026), ("Metal1", 8, 0x39bfff),
          ("Metal2", 10, 0xccccd9), ("Metal3", 30, 0xd80000), ("Metal4", 50, 0x93e837),
          ("Metal5", 67, 0xdcd146), ("TopMetal1", 126, 0xffe6bf), ("TopMetal2", 134, 0xff8000)]


def main(path_in, path_out):
    view = lay.LayoutView()
    view.load_layout(path_in, False)
    view.max_hier()
    for name, layer, colour in LAYERS:
        for datatype, dither in ((0, 0), (22, 2)):
            props = lay.LayerPropertiesNode()
            props.source = f"{layer}/{datatype}@1"
            props.name = f"{name} {'filler' if datatype else 'drawn'}"
            props.fill_color = colour
            props.frame_color = colour
            props.dither_pattern = dither
            view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image(path_out, 600, 600)
    print(f"render_layout: wrote {path_out}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render_layout.py IN.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
