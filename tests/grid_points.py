from birch_lattice import tech


def off_grid_points(layout, top):
    """Every hull point and text origin of the flattened cell, and those of them off the grid."""
    step = round(tech.GRID / layout.dbu)
    points, off = 0, []
    for index in layout.layer_indexes():
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                corners = [shapes.trans() * shape.text.trans.disp]
            else:
                corners = list(shape.polygon.transformed(shapes.trans()).each_point_hull())
            off += [f"{layout.get_info(index)} at {point}" for point in corners
                    if point.x % step or point.y % step]
            points += len(corners)
            shapes.next()
    return points, off
