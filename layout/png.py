# run in klayout -zz -r layout/png.py -rd input=FILE.gds -rd output=FILE.png
import pya

layers = {
    (1, 0): 0x40c040, (5, 0): 0xd04040, (31, 0): 0xa0a0ff, (8, 0): 0x4060ff,
    (10, 0): 0xe0a000, (30, 0): 0xc040c0, (50, 0): 0x20a0a0, (128, 0): 0x808080,
}

view = pya.LayoutView()
view.load_layout(input, False)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.clear_layers()
for (layer, datatype), color in layers.items():
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = color
    props.frame_color = color
    props.dither_pattern = 5 if layer == 31 else 2
    view.insert_layer(view.end_layers(), props)
view.max_hier()

# each instance of the top cell framed and named, when the top cell places leaves
layout = view.cellview(0).layout()
top = layout.top_cell()
for inst in top.each_inst():
    box = inst.dbbox()
    note = pya.Annotation()
    note.p1 = pya.DPoint(box.left, box.bottom)
    note.p2 = pya.DPoint(box.right, box.top)
    note.fmt = inst.cell.name
    note.style = pya.Annotation.StyleLine
    note.outline = pya.Annotation.OutlineBox
    view.insert_annotation(note)

# an image of the cell's own proportions, 1200 pixels wide, with room on the right for
# the height that the last frame prints beside its edge
box = top.dbbox()
view.zoom_box(box.enlarged(box.width() * 0.06, box.height() * 0.04))
view.save_image(output, 1200, round(1200 * box.height() / box.width() * 1.04 / 1.06))
