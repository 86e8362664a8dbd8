from holquad import patterns
from holquad.devices import (Canvas, draw_mos, draw_tap_ring, draw_via1, grid, min_drawn_width,
                             min_length, nm, plan, rule, snap, snap_down, strap_width, via_reach)
from holquad.templates import export_objects, new_design, placement_grid, routing_grid, unit_template

DUMMY_UNIT = "end"


class SizeError(ValueError):
    pass


class RowError(ValueError):
    pass


def unit_sizes(description, kit, sizes):
    """Finger width and length of every device in nm, checked against the kit."""
    step_um, grid_rule = kit.rules["grid"]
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
        for value, what in ((width, "finger width"), (length, "length")):
            if abs(value * 1000 - nm(value)) > 1e-6 or nm(value) % grid(kit):
                raise SizeError(f"{description.name}: device {device.name} {what} {value} um "
                                f"is off the kit's {step_um} um grid ({grid_rule})")
        if nm(width) < min_drawn_width(kit):
            raise SizeError(
                f"{description.name}: device {device.name} finger width {width} um holds no "
                f"contact in its source and drain columns on kit {kit.name}; the library draws "
                f"{min_drawn_width(kit) / 1000:.3f} um and wider ({kit.rules['contact.size'][1]} "
                f"with {kit.rules['contact.active_enclosure'][1]} on both sides)")
        result[device.name] = (nm(width), nm(length))
    if len(set(result.values())) > 1:
        raise SizeError(f"{description.name}: every device of one row must share finger "
                        f"width and length")
    return result


def source_net(description):
    """The one source net of a row, whose units share their source columns."""
    sources = {device.source for device in description.devices.values()}
    if len(sources) > 1:
        raise RowError(f"{description.name}: the devices of one row share their source "
                       f"columns, so they need one source net: " + ", ".join(
                           f"{d.name} has {d.source}" for d in description.devices.values()))
    return sources.pop()


def matched_pairs(description, terminal):
    """Net pairs that a two-device matched group puts on one terminal."""
    pairs = []
    for members in description.match.values():
        if len(members) == 2:
            first, second = (getattr(description.devices[m], terminal) for m in members)
            if first != second:
                pairs.append((first, second))
    return pairs


def symmetric_order(nets, pairs):
    """Track order: the nets of each matched pair placed symmetrically about the middle,
    the first pair outermost, and the other nets by name between them."""
    outer, paired = [], set()
    for first, second in pairs:
        if {first, second} <= set(nets) and not {first, second} & paired:
            outer.append((first, second))
            paired.update((first, second))
    middle = sorted(net for net in nets if net not in paired)
    return [first for first, _ in outer] + middle + [second for _, second in reversed(outer)]


def draw(description, kit, sizes):
    """Common-centroid row of n-channel units that share their source columns,
    with dummy gates at both ends and, where the description names one, the
    group's own substrate-tap ring. Returns the canvas, the top cell and the
    centroid report."""
    width, length = next(iter(unit_sizes(description, kit, sizes).values()))
    source = source_net(description)
    canvas = Canvas(kit)
    top = canvas.cell(description.name)
    strap = strap_width(kit)
    step = grid(kit)
    reach = via_reach(kit)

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
    left_gap = geometry["half_column"]
    right_gap = pitch - length - left_gap

    # row order, with the end dummies
    order = [letter for letter in description.pattern if not letter.isspace()]
    row = ([DUMMY_UNIT] if description.dummies else []) + order + \
          ([DUMMY_UNIT] if description.dummies else [])

    # column tracks over the diffusion, centred and spread where the fingers are wide;
    # where they do not fit, the columns reach down past the diffusion to them
    column_nets = {device.drain for device in description.devices.values()}
    if source != description.body:
        column_nets.add(source)
    column_order = symmetric_order(column_nets, matched_pairs(description, "drain"))
    count = len(column_order)
    spacing = max(kit.track_pitch, snap_down(width / (count + 1), step))
    strap_low, strap_high = geometry["strap"]
    highest = min(snap_down((width + (count - 1) * spacing) / 2, step), strap_high - reach)
    column_tracks = {net: highest - (count - 1 - k) * spacing for k, net in enumerate(column_order)}
    column_bottom = min(strap_low, min(column_tracks.values()) - reach,
                        strap_high - min_length(kit, "metal1", strap))

    # vertical plan: ring, column tracks, diffusion, gate bar, shields and gate tracks, ring
    ring_width = plan(kit, "ring.width")
    ring_space = plan(kit, "ring.metal1_space")
    ring_inside_bottom = rule(kit, "tap.implant_enclosure") + ring_width
    clearance = [rule(kit, "tap.implant_gate_space") + rule(kit, "tap.implant_enclosure"),
                 rule(kit, "active.space"), ring_space - column_bottom]
    clearance += [rule(kit, f"{level['land']}.space") - level["span"][0]
                  for level in geometry["columns"][:-1]]
    origin_y = snap(ring_inside_bottom + max(clearance), kit.placement_pitch)
    column_tracks = {net: origin_y + y for net, y in column_tracks.items()}

    gate_bar_y = origin_y + geometry["gate_y"]
    gate_order = symmetric_order({d.gate for d in description.devices.values()},
                                 matched_pairs(description, "gate"))
    shielded = bool(description.dummies)
    first_gate = max(gate_bar_y, max(column_tracks.values()) + kit.track_pitch)
    if shielded:
        first_gate += kit.track_pitch
    gate_tracks = {net: first_gate + k * kit.track_pitch for k, net in enumerate(gate_order)}
    last_gate = max(gate_tracks.values())
    shields = [first_gate - kit.track_pitch, last_gate + kit.track_pitch] if shielded else []
    ring_inside_top = max(last_gate + reach + ring_space,
                          max(shields, default=0) + reach)
    ring_bottom_y = ring_inside_bottom - ring_width // 2
    ring_top_y = ring_inside_top + ring_width // 2
    column_top = origin_y + strap_high - reach
    column_low = min(origin_y + column_bottom + reach, column_top - step)

    tracks = sorted({ring_bottom_y, column_low, column_top, gate_bar_y, ring_top_y,
                     *column_tracks.values(), *gate_tracks.values(), *shields})
    row_track = {y: k for k, y in enumerate(tracks)}

    # placement on the laygo2 placement grid
    design = new_design(description.name)
    placement = placement_grid(kit)
    routes = routing_grid(kit, pitch, tracks, strap, via)
    origin_x = snap(rule(kit, "tap.implant_enclosure") + ring_width + plan(kit, "ring.row_space")
                    + left_gap, pitch)
    column = origin_x // pitch
    placed = []
    for position, name in enumerate(row):
        cell, unit_geometry = masters[DUMMY_UNIT] if name == DUMMY_UNIT else \
            masters[description.devices[name].fingers]
        template = unit_template(cell, unit_geometry)
        instance = template.generate(name=f"I{position}_{name}")
        design.place(inst=instance, grid=placement,
                     mn=[column * pitch // kit.placement_pitch, origin_y // kit.placement_pitch])
        placed.append((name, column, unit_geometry["fingers"]))
        column += unit_geometry["fingers"]
    first_column, last_column = origin_x // pitch, column

    # columns: to the ring where they carry the body, else down to their tracks
    column_net = {}
    for name, first, fingers in placed:
        for k in range(fingers + 1):
            if name == DUMMY_UNIT or k % 2 == 0:
                column_net[first + k] = source
            else:
                column_net[first + k] = description.devices[name].drain
    for c, net in column_net.items():
        if net == description.body:
            design.route(grid=routes, mn=[[c, row_track[column_top]], [c, row_track[ring_bottom_y]]],
                         via_tag=[False, False])
        else:
            design.route(grid=routes, mn=[[c, row_track[column_top]], [c, row_track[column_low]]],
                         via_tag=[False, False])
            design.via(grid=routes, mn=[c, row_track[column_tracks[net]]])

    # gates: every gate route runs up to the last gate track, so that the routes of
    # a matched pair cross the same tracks; dummy gates run on to the ring
    for name, first, fingers in placed:
        middle = first + fingers // 2
        if name == DUMMY_UNIT:
            design.route(grid=routes, mn=[[middle, row_track[gate_bar_y]], [middle, row_track[ring_top_y]]],
                         via_tag=[False, False])
            for y in shields:
                design.via(grid=routes, mn=[middle, row_track[y]])
        else:
            net = description.devices[name].gate
            design.route(grid=routes, mn=[[middle, row_track[gate_bar_y]], [middle, row_track[last_gate]]],
                         via_tag=[False, False])
            design.via(grid=routes, mn=[middle, row_track[gate_tracks[net]]])

    # horizontal tracks across the row
    for y in [*column_tracks.values(), *gate_tracks.values(), *shields]:
        design.route(grid=routes, mn=[[first_column, row_track[y]], [last_column, row_track[y]]],
                     via_tag=[False, False])

    export_objects(list(design.instances.values()) + list(design.rects.values()), canvas, top)

    # labels on the tracks
    for net, y in {**column_tracks, **gate_tracks}.items():
        canvas.label(top, "metal2", net, origin_x, y)

    # the group's own ring
    row_space = plan(kit, "ring.row_space")
    left = origin_x - left_gap - row_space
    right = last_column * pitch + right_gap + row_space
    if description.ring is not None:
        draw_tap_ring(canvas, top, (left - ring_width, ring_inside_bottom - ring_width,
                                    right + ring_width, ring_inside_top + ring_width),
                      ring_width)
        canvas.label(top, "metal1", description.ring["net"], left - ring_width // 2,
                     ring_bottom_y)
    else:
        # without the ring the body columns and dummy gates still meet on a metal1 bar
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
