from holquad import patterns
from holquad.devices import Canvas, draw_mos, draw_tap_ring, draw_via1, nm, plan, rule, strap_width
from holquad.templates import export_objects, new_design, placement_grid, routing_grid, unit_template

DUMMY_UNIT = "end"


class SizeError(ValueError):
    pass


def unit_sizes(description, kit, sizes):
    """Finger width and length of every device in nm, checked against the kit minimum."""
    result = {}
    for device in description.devices.values():
        if device.size not in sizes:
            raise SizeError(f"{description.name}: no size '{device.size}' for device "
                            f"{device.name} on kit {kit.name}")
        size = sizes[device.size]
        width, length = size["finger_width"], size["length"]
        low_width, width_rule = kit.rules[f"{device.kind}.min_width"]
        low_length, length_rule = kit.rules[f"{device.kind}.min_length"]
        if width < low_width:
            raise SizeError(f"{description.name}: device {device.name} finger width {width} um "
                            f"is below the kit minimum {low_width} um ({width_rule})")
        if length < low_length:
            raise SizeError(f"{description.name}: device {device.name} length {length} um "
                            f"is below the kit minimum {low_length} um ({length_rule})")
        result[device.name] = (nm(width), nm(length))
    if len(set(result.values())) > 1:
        raise SizeError(f"{description.name}: every device of one row must share finger "
                        f"width and length")
    return result


def draw(description, kit, sizes):
    """Common-centroid row of n-channel units that share their source columns,
    with dummy gates at both ends and, where the description names one, the
    group's own substrate-tap ring. Returns the canvas and the top cell."""
    canvas = Canvas(kit)
    top = canvas.cell(description.name)
    width, length = next(iter(unit_sizes(description, kit, sizes).values()))
    strap = strap_width(kit)

    # unit cells
    masters = {}
    for device in description.devices.values():
        key = device.fingers
        if key not in masters:
            masters[key] = draw_mos(canvas, f"{description.name}_nmos_nf{key}",
                                    width, length, key, strap)
    if description.dummies:
        masters[DUMMY_UNIT] = draw_mos(canvas, f"{description.name}_nmos_dummy",
                                       width, length, description.dummies, strap)
    via = draw_via1(canvas, f"{description.name}_via1")
    geometry = next(iter(masters.values()))[1]
    pitch = geometry["pitch"]

    # row order, with the end dummies
    order = [letter for letter in description.pattern if not letter.isspace()]
    row = ([DUMMY_UNIT] if description.dummies else []) + order + \
          ([DUMMY_UNIT] if description.dummies else [])

    # vertical plan: ring, drain tracks over the diffusion, gate bar, gate tracks, ring
    ring_width = plan(kit, "ring.width")
    drain_nets = sorted({d.drain for d in description.devices.values()})
    gate_nets = sorted({d.gate for d in description.devices.values()})
    origin_x = 2 * pitch
    ring_inside_bottom = nm(1.0)
    origin_y = ring_inside_bottom + kit.placement_pitch + max(
        rule(kit, "tap.implant_gate_space") + rule(kit, "tap.implant_enclosure"),
        rule(kit, "active.space"))
    gate_bar_y = origin_y + sum(geometry["gate_metal"]) // 2
    drain_tracks = {net: origin_y + width * (k + 1) // (len(drain_nets) + 1)
                    for k, net in enumerate(drain_nets)}
    first_gate_track = origin_y + geometry["poly_bar"][1] + nm(0.5)
    gate_tracks = {net: first_gate_track + k * kit.track_pitch for k, net in enumerate(gate_nets)}
    stub_top = max(gate_tracks.values()) + rule(kit, "via1.size") // 2 + rule(kit, "metal1.via1_endcap")
    ring_inside_top = stub_top + rule(kit, "metal1.space") + nm(0.06)
    ring_bottom_y = ring_inside_bottom - ring_width // 2
    ring_top_y = ring_inside_top + ring_width // 2
    strap_y = origin_y + sum(geometry["strap"]) // 2

    tracks = sorted({ring_bottom_y, strap_y, gate_bar_y, ring_top_y,
                     *drain_tracks.values(), *gate_tracks.values()})
    row_track = {y: k for k, y in enumerate(tracks)}

    # placement on the laygo2 placement grid
    design = new_design(description.name)
    grid = placement_grid(kit)
    routes = routing_grid(kit, pitch, tracks, strap, via)
    column = origin_x // pitch
    placed = []
    for position, name in enumerate(row):
        cell, unit_geometry = masters[DUMMY_UNIT] if name == DUMMY_UNIT else \
            masters[description.devices[name].fingers]
        template = unit_template(cell, unit_geometry)
        instance = template.generate(name=f"I{position}_{name}")
        design.place(inst=instance, grid=grid,
                     mn=[column * pitch // kit.placement_pitch, origin_y // kit.placement_pitch])
        placed.append((name, column, unit_geometry["fingers"]))
        column += unit_geometry["fingers"]
    last_column = column

    # columns: sources and dummies down to the ring, drains up to their track
    for name, first, fingers in placed:
        for k in range(fingers + 1):
            c = first + k
            if name == DUMMY_UNIT or k % 2 == 0:
                design.route(grid=routes, mn=[[c, row_track[strap_y]], [c, row_track[ring_bottom_y]]],
                             via_tag=[False, False])
            else:
                net = description.devices[name].drain
                design.via(grid=routes, mn=[c, row_track[drain_tracks[net]]])
        middle = first + fingers // 2
        if name == DUMMY_UNIT:
            design.route(grid=routes, mn=[[middle, row_track[gate_bar_y]], [middle, row_track[ring_top_y]]],
                         via_tag=[False, False])
        else:
            net = description.devices[name].gate
            design.route(grid=routes, mn=[[middle, row_track[gate_bar_y]],
                                          [middle, row_track[gate_tracks[net]]]],
                         via_tag=[False, True])

    # horizontal tracks across the row
    first_column = origin_x // pitch
    for net, y in {**drain_tracks, **gate_tracks}.items():
        design.route(grid=routes, mn=[[first_column, row_track[y]], [last_column, row_track[y]]],
                     via_tag=[False, False])

    export_objects(list(design.instances.values()) + list(design.rects.values()), canvas, top)

    # labels on the tracks
    label_x = origin_x
    for net, y in {**drain_tracks, **gate_tracks}.items():
        canvas.label(top, "metal2", net, label_x, y)

    # the group's own ring
    row_space = plan(kit, "ring.row_space")
    left = origin_x - geometry["half_column"] - row_space
    right = last_column * pitch + geometry["half_column"] + row_space
    if description.ring is not None:
        draw_tap_ring(canvas, top, (left - ring_width, ring_inside_bottom - ring_width,
                                    right + ring_width, ring_inside_top + ring_width),
                      ring_width)
        canvas.label(top, "metal1", description.ring["net"], left - ring_width // 2,
                     ring_bottom_y)
    else:
        # without the ring the source and dummy columns still meet on a metal1 bar
        canvas.box(top, "metal1", left - ring_width, ring_inside_bottom - ring_width,
                   right + ring_width, ring_inside_bottom)
        canvas.box(top, "metal1", left - ring_width, ring_inside_top,
                   right + ring_width, ring_inside_top + ring_width)
        canvas.box(top, "metal1", left - ring_width, ring_inside_bottom - ring_width,
                   left, ring_inside_top + ring_width)
        canvas.label(top, "metal1", description.body, left - ring_width // 2, ring_bottom_y)

    report = patterns.row_centroids(row, {name: fingers for name, _, fingers in placed},
                                    description.match)
    return canvas, top, report
