import klayout.db as kdb

from holquad.centroid import connectivity


def off_grid(layout, top, step):
    """Layers with a vertex or a label off the grid."""
    found = set()
    for index in layout.layer_indexes():
        region = kdb.Region(top.begin_shapes_rec(index))
        if not region.grid_check(step, step).is_empty():
            found.add(str(layout.get_info(index)))
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                if text.x % step or text.y % step:
                    found.add(str(layout.get_info(index)))
            shapes.next()
    return found


def net_names(layout, top, kit):
    """Names of the extracted nets that carry a label; a net with two labels comes out
    as both names joined by a comma."""
    l2n, _, _ = connectivity(layout, top, kit)
    circuit = next(l2n.netlist().each_circuit_top_down())
    return sorted(net.name for net in circuit.each_net() if net.name)
