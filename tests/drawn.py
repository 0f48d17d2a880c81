import klayout.db as db


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def off_grid(layout, grid=5):
    """Points of every shape, text and instance offset that lie off the grid, in nm."""
    off = []
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    points = [shape.text.trans.disp]
                else:
                    polygon = shape.polygon
                    points = list(polygon.each_point_hull())
                    for hole in range(polygon.holes()):
                        points += list(polygon.each_point_hole(hole))
                off += [(cell.name, point) for point in points if point.x % grid or point.y % grid]
        for instance in cell.each_inst():
            shift = instance.trans.disp
            if shift.x % grid or shift.y % grid:
                off.append((cell.name, shift))
    return off
