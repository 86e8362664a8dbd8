import klayout.db as kdb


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
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))

    def layer(key, text=False):
        index = layout.layer(*kit.layers[key])
        return l2n.make_text_layer(index, key) if text else l2n.make_layer(index, key)

    poly = layer("poly")
    diffusion = layer("active")
    if kit.layers["tap"] != kit.layers["active"]:
        diffusion = diffusion + layer("tap")
    diffusion = diffusion - poly
    l2n.register(diffusion, "diffusion")
    below, landings = [poly, diffusion], {}
    for cut, land in kit.contact_levels:
        cut_layer, landings[land] = layer(cut), layer(land)
        for item in below:
            l2n.connect(item, cut_layer)
        l2n.connect(cut_layer, landings[land])
        below = [landings[land]]
    metal1 = landings["metal1"]
    via1, metal2 = layer("via1"), layer("metal2")
    for item in (poly, diffusion, via1, metal2, *landings.values()):
        l2n.connect(item)
    l2n.connect(metal1, via1)
    l2n.connect(via1, metal2)
    for metal, shapes in (("metal1", metal1), ("metal2", metal2)):
        l2n.connect(shapes, layer(f"{metal}.text", text=True))
    l2n.extract_netlist()
    circuit = next(l2n.netlist().each_circuit_top_down())
    return sorted(net.name for net in circuit.each_net() if net.name)
