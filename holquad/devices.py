import math

import klayout.db as kdb


def nm(value_um):
    return int(round(value_um * 1000))


def rule(kit, key):
    return nm(kit.rules[key][0])


def snap(value, pitch):
    return int(math.ceil(value / pitch) * pitch)


class Canvas:
    """A klayout.db layout with the layer table of one kit."""

    def __init__(self, kit):
        self.kit = kit
        self.layout = kdb.Layout()
        self.layout.dbu = kit.dbu_um
        self.index = {}
        for key, (layer, datatype) in kit.layers.items():
            self.index[key] = self.layout.layer(layer, datatype)

    def cell(self, name):
        existing = self.layout.cell(name)
        return existing if existing is not None else self.layout.create_cell(name)

    def box(self, cell, key, x1, y1, x2, y2):
        cell.shapes(self.index[key]).insert(
            kdb.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, cell, metal, text, x, y):
        cell.shapes(self.index[f"{metal}.text"]).insert(kdb.Text(text, x, y))
        cell.shapes(self.index[f"{metal}.pin"]).insert(kdb.Text(text, x, y))


def cut_positions(start, stop, size, space, enclosure):
    """Centres of a row of cuts that fits inside [start, stop] with the given enclosure."""
    room = stop - start - 2 * enclosure
    if room < size:
        return []
    count = (room - size) // (size + space) + 1
    span = count * size + (count - 1) * space
    first = start + (stop - start - span) // 20 * 10 + size // 2
    return [first + k * (size + space) for k in range(count)]


def finger_pitch(kit, length):
    column = rule(kit, "contact.size") + 2 * rule(kit, "contact.gate_space")
    return snap(length + column, 2 * kit.placement_pitch)


def strap_width(kit):
    """Metal1 width of a source or drain column; 5 nm more landing than V1.c asks on each
    side keeps the strap on a 10 nm grid."""
    return rule(kit, "via1.size") + 2 * (rule(kit, "metal1.via1_enclosure") + 5)


def mos_geometry(kit, width, length, fingers):
    """Coordinates shared by the drawing, the templates and the structures (nm)."""
    contact = rule(kit, "contact.size")
    pitch = finger_pitch(kit, length)
    half_column = (pitch - length) // 2
    poly_bar_bottom = width + max(rule(kit, "poly.active_space"),
                                  rule(kit, "contact.poly_active_space")
                                  - rule(kit, "contact.poly_enclosure")
                                  + 40)
    poly_contact_bottom = poly_bar_bottom + rule(kit, "contact.poly_enclosure")
    poly_bar_top = poly_contact_bottom + contact + rule(kit, "contact.poly_enclosure")
    return {
        "pitch": pitch,
        "half_column": half_column,
        "width": width,
        "length": length,
        "fingers": fingers,
        "cell_width": fingers * pitch,
        "poly_bar": (poly_bar_bottom, poly_bar_top),
        "poly_contact": (poly_contact_bottom, poly_contact_bottom + contact),
        "gate_metal": (poly_contact_bottom - 20, poly_contact_bottom + contact + 20),
        "poly_bottom": -rule(kit, "poly.endcap"),
    }


def draw_mos(canvas, name, width, length, fingers, strap_width):
    """One unit of an n-channel row: fingers gates, a contacted poly bar above them,
    and a contact column with a metal1 strap on every source and drain column.
    Column k sits at x = k * pitch, so units of a row abut on a shared column."""
    kit = canvas.kit
    geometry = mos_geometry(kit, width, length, fingers)
    cell = canvas.cell(name)
    pitch = geometry["pitch"]
    half = geometry["half_column"]
    contact = rule(kit, "contact.size")
    space = rule(kit, "contact.space")

    # diffusion, shared half columns at both ends
    canvas.box(cell, "active", -half, 0, fingers * pitch + half, width)
    if kit.nmos_implant:
        canvas.box(cell, kit.nmos_implant, -half, 0, fingers * pitch + half, width)

    # gates and the poly bar
    bar_bottom, bar_top = geometry["poly_bar"]
    for finger in range(fingers):
        x = finger * pitch + half
        canvas.box(cell, "poly", x, geometry["poly_bottom"], x + length, bar_top)
    left = half
    right = (fingers - 1) * pitch + half + length
    canvas.box(cell, "poly", left, bar_bottom, right, bar_top)
    contact_bottom, contact_top = geometry["poly_contact"]
    xs = cut_positions(left, right, contact, space, rule(kit, "contact.poly_enclosure"))
    for x in xs:
        canvas.box(cell, "contact", x - contact // 2, contact_bottom, x + contact // 2, contact_top)
    metal_bottom, metal_top = geometry["gate_metal"]
    endcap = rule(kit, "metal1.contact_endcap")
    canvas.box(cell, "metal1", xs[0] - contact // 2 - endcap, metal_bottom,
               xs[-1] + contact // 2 + endcap, metal_top)

    # contact columns
    ys = cut_positions(0, width, contact, space, rule(kit, "contact.active_enclosure"))
    for column in range(fingers + 1):
        x = column * pitch
        for y in ys:
            canvas.box(cell, "contact", x - contact // 2, y - contact // 2,
                       x + contact // 2, y + contact // 2)
        canvas.box(cell, "metal1", x - strap_width // 2, ys[0] - contact // 2 - endcap,
                   x + strap_width // 2, ys[-1] + contact // 2 + endcap)
    geometry["strap"] = (ys[0] - contact // 2 - endcap, ys[-1] + contact // 2 + endcap)
    return cell, geometry


def draw_via1(canvas, name):
    """Via1 with its metal1 and metal2 landings; the endcap lies along the wire."""
    kit = canvas.kit
    cell = canvas.cell(name)
    size = rule(kit, "via1.size")
    half = size // 2
    canvas.box(cell, "via1", -half, -half, half, half)
    side1 = rule(kit, "metal1.via1_enclosure")
    end1 = rule(kit, "metal1.via1_endcap")
    side2 = rule(kit, "metal2.via1_enclosure")
    end2 = rule(kit, "metal2.via1_endcap")
    # metal1 runs vertically, metal2 horizontally
    canvas.box(cell, "metal1", -half - side1, -half - end1, half + side1, half + end1)
    canvas.box(cell, "metal2", -half - end2, -half - side2, half + end2, half + side2)
    return cell


def draw_tap(canvas, cell, box, end_space=None):
    """Substrate tap: diffusion under the tap implant with a row of contacts along its
    long side and metal1 over it. end_space keeps the first and last contact that far
    from the short ends, where a tap abuts another one."""
    kit = canvas.kit
    x1, y1, x2, y2 = box
    canvas.box(cell, "active", x1, y1, x2, y2)
    grow = rule(kit, "tap.implant_enclosure")
    canvas.box(cell, kit.tap_implant, x1 - grow, y1 - grow, x2 + grow, y2 + grow)
    canvas.box(cell, "metal1", x1, y1, x2, y2)

    contact = rule(kit, "contact.size")
    space = rule(kit, "contact.space")
    if end_space is None:
        end_space = rule(kit, "contact.active_enclosure")
    horizontal = x2 - x1 >= y2 - y1
    middle = (y1 + y2) // 2 if horizontal else (x1 + x2) // 2
    start, stop = (x1, x2) if horizontal else (y1, y2)
    for position in cut_positions(start, stop, contact, space, end_space):
        x, y = (position, middle) if horizontal else (middle, position)
        canvas.box(cell, "contact", x - contact // 2, y - contact // 2,
                   x + contact // 2, y + contact // 2)


def draw_tap_ring(canvas, cell, outer, side_width):
    """Closed substrate-tap ring of four taps; outer is (x1, y1, x2, y2) of the diffusion.
    The bottom and top taps run the full width and the side taps fill between them."""
    x1, y1, x2, y2 = outer
    space = rule(canvas.kit, "contact.space")
    draw_tap(canvas, cell, (x1, y1, x2, y1 + side_width))
    draw_tap(canvas, cell, (x1, y2 - side_width, x2, y2))
    for left in (x1, x2 - side_width):
        draw_tap(canvas, cell, (left, y1 + side_width, left + side_width, y2 - side_width),
                 end_space=space)
    return (x1 + side_width, y1 + side_width, x2 - side_width, y2 - side_width)
