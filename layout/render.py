import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# wells, diffusion, poly, resistor marker, li, metals, vias and MIM
SHOWN = {
    (64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20),
    (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44),
}

# pin labels, metal 1 to metal 4
PIN_LAYERS = {(68, 5), (69, 5), (70, 5), (71, 5)}

# Magic writes each instance's name as GDS property 61
INSTANCE_NAME = 61

# for each drawn cell: schematic name, the instances of its Magic script that draw it, and whether
# the label goes below them
DEVICES = {}

DEVICES["lna_core"] = (
    ("M1 and MB", ("m1_a", "m1_b"), False),
    ("M2 and M3", ("cascode",), False),
    ("Msh", ("msh",), False),
    ("Rq", ("rq",), False),
    ("Rsh1", ("rsh1",), False),
    ("Rsh2", ("rsh2",), False),
    ("Rsh3", ("rsh3",), False),
    ("Rsh4", ("rsh4",), False),
    ("Rg", ("rg_a", "rg_b"), False),
    ("Cex", ("cex",), False),
    ("Cb", ("cb",), False),
    ("C2", ("c2",), False),
    ("C3", ("c3",), False),
    ("Ct", ("ct",), False),
    ("Cv", ("cv_a",), False),
    ("Cv", ("cv_b",), False),
    ("Carm", ("carm_a",), False),
    ("Carm", ("carm_b",), False),
    ("Rarm", ("arm_r*",), False),
    ("Rdump", ("rdump*",), False),
    ("Moff", ("moff",), True),
)

DEVICES["lna_match"] = (
    ("Cdc", ("cdc_1", "cdc_2", "cdc_3"), False),
    ("C1", ("c1",), False),
)

DEVICES["lna_buffer"] = (
    ("MF", ("mf",), False),
    ("MS", ("ms_*",), True),
    ("Rf", ("rf",), False),
    ("Cf", ("cf",), False),
    ("Cout", ("cout_*",), False),
    ("Cdecb", ("cdecb_*",), False),
    ("Cbd", ("cbd_*",), False),
    ("Rbd", ("rbd*",), True),
)

DEVICES["lna_decap"] = (
    ("Cdec", ("cdec_hi_*",), False),
    ("Cdec", ("cdec_lo_*",), False),
    ("Cdump", ("cdump_*",), False),
    ("Cdd", ("cdd_*",), False),
    ("Rdd1 to Rdd32", ("rdd*",), True),
)

# Texts are drawn in KLayout's pixel font, which keeps upper and lower case (its scalable font has capitals
# only). Size 2 of that font measured 11 pixels a character and 20 a line.
FONT_SIZE = 2
CHARACTER_PIXELS = 11
LINE_PIXELS = 20

# room around the cell for the pin names and the view's own scale bar, in um
MARGIN = db.DBox(-16.0, -9.0, 9.0, 1.5)

# lna_buffer is wider and names vdd_buf at its right edge, and lna_decap's three pins on its left edge
# need room for the leaders to their names
MARGINS = {
    "lna_buffer": db.DBox(-16.0, -9.0, 22.0, 1.5),
    "lna_decap": db.DBox(-52.0, -9.0, 9.0, 1.5),
    "lna_core": db.DBox(-16.0, -9.0, 16.0, 1.5),
}

# A long cell is drawn at under a pixel an um, so the left margin also gets at least this many pixels
# for the names of the pins on that edge.
PIN_NAME_PIXELS = 50

# horizontal run of the leader from a side pin to its moved name
ELBOW_PIXELS = 12

LABELS = (1000, 0)
BACKING = (1001, 0)


def instance_boxes(cell):
    boxes = {}
    for instance in cell.each_inst():
        name = instance.property(INSTANCE_NAME)
        if name is not None:
            boxes[str(name)] = instance.dbbox()
    return boxes


def ports(netlist, name):
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words[:2] in (["**.subckt", name], [".subckt", name]):
            return set(words[2:])
    raise SystemExit(f"render.py: no subcircuit {name} in {netlist}")


def pins(cell, names):
    layout = cell.layout()
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in PIN_LAYERS:
            continue
        # net names that Magic keeps for LVS are texts on the same layers, but no pins
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            if shape.dtext.string in names:
                found.append((shape.dtext.string, shape.dtext.trans.disp))
    if not found:
        raise SystemExit(f"render.py: no pin labels in {cell.name}")
    return sorted(found, key=lambda pin: (pin[1].x, pin[1].y))


class Labels:
    def __init__(self, cell, um_per_pixel):
        layout = cell.layout()
        self.texts = cell.shapes(layout.layer(*LABELS))
        self.backing = cell.shapes(layout.layer(*BACKING))
        self.um_per_pixel = um_per_pixel

    def width(self, string):
        return (len(string) * CHARACTER_PIXELS + 6) * self.um_per_pixel

    def text(self, string, x, y, align="centre"):
        text = db.DText(string, db.DTrans(db.DVector(x, y)))
        text.halign = {"left": db.HAlign.HAlignLeft, "centre": db.HAlign.HAlignCenter, "right": db.HAlign.HAlignRight}[align]
        text.valign = db.VAlign.VAlignCenter
        self.texts.insert(text)

        # white backing, so the label reads over the layout
        width = self.width(string)
        start = {"left": -3 * self.um_per_pixel, "centre": -width / 2, "right": 3 * self.um_per_pixel - width}[align]
        height = LINE_PIXELS * self.um_per_pixel
        self.backing.insert(db.DBox(x + start, y - height / 2, x + start + width, y + height / 2))

    def line(self, x0, y0, x1, y1):
        self.texts.insert(db.DBox(x0, y0, x1, y1))


def label_devices(labels, cell):
    boxes = instance_boxes(cell)
    for name, instances, below in DEVICES[cell.name]:
        # a name ending in * stands for every instance that starts with it
        found = {}
        for instance in instances:
            if instance.endswith("*"):
                found[instance] = [key for key in boxes if key.startswith(instance[:-1])]
            else:
                found[instance] = [instance] if instance in boxes else []
        missing = [instance for instance, keys in found.items() if not keys]
        if missing:
            raise SystemExit(f"render.py: no instance {', '.join(missing)} in {cell.name}, so {name} can't be labelled")
        box = db.DBox()
        for keys in found.values():
            for key in keys:
                box += boxes[key]
        y = box.bottom - LINE_PIXELS * labels.um_per_pixel / 2 if below else box.center().y
        labels.text(name, box.center().x, y)


def spread(heights, pitch):
    # Names on a side edge closer than a line are moved apart as a group, centred on their pins.
    groups = []
    for index in sorted(range(len(heights)), key=lambda index: heights[index]):
        groups.append([index])
        while len(groups) > 1:
            lower, upper = groups[-2], groups[-1]
            lower_top = sum(heights[i] for i in lower) / len(lower) + (len(lower) - 1) * pitch / 2
            upper_bottom = sum(heights[i] for i in upper) / len(upper) - (len(upper) - 1) * pitch / 2
            if upper_bottom - lower_top >= pitch:
                break
            groups[-2:] = [lower + upper]
    placed = list(heights)
    for group in groups:
        bottom = sum(heights[i] for i in group) / len(group) - (len(group) - 1) * pitch / 2
        for step, index in enumerate(group):
            placed[index] = bottom + step * pitch
    return placed


def label_side(labels, x, direction, pins, pitch):
    # A moved name is joined to its pin by a leader with an elbow in the margin.
    gap = 0.8
    elbow = ELBOW_PIXELS * labels.um_per_pixel
    align = "right" if direction < 0 else "left"
    placed = spread([point.y for _, point in pins], pitch)
    for (name, point), y in zip(pins, placed):
        if abs(y - point.y) < 1e-6:
            labels.text(name, x + direction * gap, point.y, align)
            continue
        bend = x + direction * elbow / 2
        end = x + direction * elbow
        labels.line(min(x, bend), point.y - 0.1, max(x, bend), point.y + 0.1)
        labels.line(bend - 0.1, min(y, point.y), bend + 0.1, max(y, point.y))
        labels.line(min(bend, end), y - 0.1, max(bend, end), y + 0.1)
        labels.text(name, end + direction * gap, y, align)


def label_pins(labels, cell, frame, names):
    # Pins on the bottom edge sit closer than their names are wide, so a name that would overlap
    # the one before it drops to a second row, joined to its pin by a line.
    gap = 0.8
    row_pitch = 1.2 * LINE_PIXELS * labels.um_per_pixel
    last_end = {0: -float("inf"), 1: -float("inf")}
    sides = {"left": [], "right": []}
    for name, point in pins(cell, names):
        distances = {
            "left": point.x - frame.left,
            "right": frame.right - point.x,
            "bottom": point.y - frame.bottom,
            "top": frame.top - point.y,
        }
        edge = min(distances, key=distances.get)
        if edge in sides:
            sides[edge].append((name, point))
        elif edge == "top":
            labels.text(name, point.x, frame.top + gap)
        else:
            half = labels.width(name) / 2
            row = 0 if point.x - half > last_end[0] else 1
            last_end[row] = point.x + half
            y = frame.bottom - gap - (row + 0.5) * row_pitch
            labels.line(point.x - 0.1, y + row_pitch / 2.4, point.x + 0.1, frame.bottom)
            labels.text(name, point.x, y)
    line_pitch = LINE_PIXELS * labels.um_per_pixel
    label_side(labels, frame.left, -1, sides["left"], line_pitch)
    label_side(labels, frame.right, 1, sides["right"], line_pitch)


def add_layer(view, layer, colour):
    node = lay.LayerPropertiesNode()
    node.source = f"{layer[0]}/{layer[1]}"
    node.fill_color = colour
    node.frame_color = colour
    node.text_color = colour
    node.dither_pattern = 0
    view.insert_layer(view.end_layers(), node)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cell", default="lna_core", choices=sorted(DEVICES))
    parser.add_argument("--gds", help="default: build/layout/CELL.gds")
    parser.add_argument("--out", help="default: doc/CELL_layout.png")
    parser.add_argument("--netlist", help="schematic netlist that names the ports, default: build/xschem/CELL.spice")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()
    args.gds = args.gds or f"build/layout/{args.cell}.gds"
    args.out = args.out or f"doc/{args.cell}_layout.png"
    args.netlist = args.netlist or f"build/xschem/{args.cell}.spice"

    kit = os.environ.get("PDK_ROOT")
    if not kit:
        sys.exit("render.py: PDK_ROOT is not set")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-font", "0")
    view.set_config("default-font-size", str(FONT_SIZE))

    # the grid stays hidden and only its scale bar is drawn
    view.set_config("grid-visible", "true")
    for style in ("grid-style0", "grid-style1", "grid-style2"):
        view.set_config(style, "invisible")
    view.set_config("grid-show-ruler", "true")

    view.load_layout(args.gds, True)
    view.load_layer_props(str(Path(kit) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN

    cell = view.active_cellview().cell
    if cell.name != args.cell:
        sys.exit(f"render.py: {args.gds} holds {cell.name}, not {args.cell}")
    frame = cell.dbbox()
    margin = MARGINS.get(args.cell, MARGIN)
    um_per_pixel = (frame.width() - margin.left + margin.right) / args.width
    left = min(margin.left, -PIN_NAME_PIXELS * um_per_pixel)
    shown = db.DBox(frame.left + left, frame.bottom + margin.bottom, frame.right + margin.right, frame.top + margin.top)
    height = round(args.width * shown.height() / shown.width())

    labels = Labels(cell, shown.width() / args.width)
    label_devices(labels, cell)
    label_pins(labels, cell, frame, ports(args.netlist, cell.name))

    # later layers are drawn on top
    add_layer(view, BACKING, 0xFFFFFF)
    add_layer(view, LABELS, 0x000000)

    view.max_hier()
    view.zoom_box(shown)
    view.save_image(args.out, args.width, height)


if __name__ == "__main__":
    main()
