import sys

import klayout.lay as lay

WIDTH = 900


def main(source, target):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(source, True)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(200, int(WIDTH * box.height() / box.width()))
    view.save_image(target, WIDTH, height)


if __name__ == "__main__":
    main(*sys.argv[1:])
