#!/usr/bin/env python3
import sys

import klayout.db as db


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: gds_readback.py FILE.gds")

    layout = db.Layout()
    layout.read(sys.argv[1])
    print(f"dbu {layout.dbu:g}")

    for cell in layout.each_cell():
        print(f"cell {cell.name}")
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            for shape in cell.shapes(index).each():
                if shape.is_box():
                    box = shape.box
                elif shape.is_polygon() and shape.polygon.is_box():
                    box = shape.polygon.bbox()
                elif shape.is_text():
                    text = shape.text
                    print(f"text {info.layer} {info.datatype} {text.x} {text.y} {text.string}")
                    continue
                else:
                    print(f"other {info.layer} {info.datatype} {shape}")
                    continue
                print(f"box {info.layer} {info.datatype} {box.left} {box.bottom} {box.right} {box.top}")


if __name__ == "__main__":
    main()
