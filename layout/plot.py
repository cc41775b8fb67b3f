# generates doc/core_layout.png from build/gds/yelta_core.gds and doc/yelta_layout.png from
# build/gds/yelta.gds (make layout first); with a cell name, only that cell's picture
import os
import sys

import klayout.lay as lay

# cell: picture, width and height in pixels
PICTURES = {"yelta_core": ("core_layout.png", 900, 1200), "yelta": ("yelta_layout.png", 1000, 1000)}

# layer, colour, stipple (0 solid, 1 hollow)
STYLE = [
    ((31, 0), 0xc8c8a0, 1), ((1, 0), 0x40a040, 0), ((5, 0), 0xd04040, 0),
    ((8, 0), 0x4060d0, 0), ((10, 0), 0x60b0e0, 0), ((30, 0), 0xe0a040, 0),
    ((50, 0), 0xa060c0, 0), ((67, 0), 0x909090, 0), ((36, 0), 0x606060, 1),
    ((126, 0), 0xe0e060, 1), ((30, 25), 0x000000, 0),
]


def draw(cell, target, width, height):
    source = os.path.join("build", "gds", f"{cell}.gds")
    if not os.path.exists(source):
        sys.exit(f"{source} is missing: run make layout")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.set_config("default-text-size", "3")
    view.load_layout(source, True)
    view.max_hier()
    for (number, datatype), colour, stipple in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image(target, width, height)
    print(f"{target}: {os.path.getsize(target) // 1024} kB")


for name in sys.argv[1:] or PICTURES:
    if name not in PICTURES:
        sys.exit(f"no picture is made of {name}: one of {', '.join(PICTURES)}")
    picture, width, height = PICTURES[name]
    draw(name, os.path.join("doc", picture), width, height)
