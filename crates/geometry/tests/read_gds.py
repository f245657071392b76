"""Prints what KLayout reads from a GDS file, one record a line."""
import sys

import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
print(f"dbu {layout.dbu:.6g}")
for cell in layout.each_cell():
    print(f"cell {cell.name}")
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_box() or shape.is_polygon():
                box = shape.bbox()
                if shape.is_polygon() and not shape.polygon.is_box():
                    sys.exit(f"not a rectangle on {info.layer}/{info.datatype}")
                print(f"box {info.layer} {info.datatype} {box.left} {box.bottom} {box.right} {box.top}")
            elif shape.is_text():
                text = shape.text
                print(f"text {info.layer} {info.datatype} {text.x} {text.y} {text.string}")
            else:
                sys.exit(f"unexpected shape on {info.layer}/{info.datatype}")
