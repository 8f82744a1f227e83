# ----------------------------------------------------------------------------
# unit_paths.py
# Mesh copy and nodes of the drawn unit array
# ----------------------------------------------------------------------------
#
# Usage: unit_paths.py GDS FOLDER
#
# Writes FOLDER/unit_array.nodes for layout/wiring.py.

import sys
from pathlib import Path

import klayout.db as db

CELL    = "unit_array"
METAL1  = (8, 0)
METAL3  = (30, 0)
LABELS  = {"Metal1": (8, 25), "Metal3": (30, 25)}
BUSES   = ["VBE1", "VBE2", "TBUS"]

# The bus pins are read at their left end, beside the VSS shields' join.
BUS_END = 0.3


def terminal_boxes(layout, cell):
    """Each labelled terminal's own Metal1 box in the device cell, dbu."""
    metal1 = db.Region(cell.begin_shapes_rec(layout.find_layer(*METAL1))).merged()
    boxes = {}
    for shape in cell.shapes(layout.find_layer(*LABELS["Metal1"])).each():
        if shape.is_text() and shape.text_string in ("S", "D"):
            hits = [p for p in metal1.each() if p.bbox().contains(shape.text_pos)]
            if len(hits) != 1 or hits[0].area() != hits[0].bbox().area():
                sys.exit(f"unit_paths.py: terminal {shape.text_string} of {cell.name} is no one Metal1 box")
            boxes[shape.text_string] = hits[0].bbox()
    if set(boxes) != {"S", "D"}:
        sys.exit(f"unit_paths.py: {cell.name} lacks an S or D label")
    return boxes


def main(gds, folder):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(CELL)
    if top is None:
        sys.exit(f"unit_paths.py: no cell {CELL} in {gds}")
    dbu = layout.dbu

    def um(box):
        return f"{box.left * dbu:9.3f} {box.bottom * dbu:8.3f} {box.right * dbu:9.3f} {box.top * dbu:8.3f}"

    # Unit fingers and switches by instance name
    fingers, switches = {}, {}
    for inst in top.each_inst():
        name = inst.property(61)
        if not name or not (name.startswith("MUNIT") or name.startswith("MS")):
            continue
        boxes = {t: b.transformed(inst.cplx_trans) for t, b in terminal_boxes(layout, inst.cell).items()}
        (fingers if name.startswith("MUNIT") else switches)[name] = boxes
    if len(fingers) != 14 or len(switches) != 21:
        sys.exit(f"unit_paths.py: {len(fingers)} unit fingers and {len(switches)} switches, not 14 and 21")

    # A switch's source must face its drain track and its drain the bus
    for name, boxes in switches.items():
        if boxes["S"].bottom <= boxes["D"].top:
            sys.exit(f"unit_paths.py: {name} has its source below its drain")

    # Pins
    points = []
    for shape in top.shapes(layout.find_layer(*LABELS["Metal1"])).each():
        if shape.is_text() and shape.text_string == "VDD":
            points.append(("VDD", "Metal1", shape.text_pos.x * dbu, shape.text_pos.y * dbu))
    metal3 = db.Region(top.shapes(layout.find_layer(*METAL3))).merged()
    for shape in top.shapes(layout.find_layer(*LABELS["Metal3"])).each():
        if shape.is_text() and shape.text_string in BUSES:
            hits = [p for p in metal3.each() if p.inside(shape.text_pos)]
            if len(hits) != 1:
                sys.exit(f"unit_paths.py: label {shape.text_string} lies on no one Metal3 bus")
            points.append((shape.text_string, "Metal3", hits[0].bbox().left * dbu + BUS_END,
                           shape.text_pos.y * dbu))
    named = {p[0] for p in points}
    if named != {"VDD", *BUSES}:
        sys.exit(f"unit_paths.py: pins found: {' '.join(sorted(named))}")

    folder.mkdir(parents=True, exist_ok=True)

    # Nodes, in the pin order that corners/unit_paths.sp instantiates
    lines = [f"# {CELL}.nodes: written by corners/unit_paths.py from {gds.name}"]
    for name in sorted(fingers):
        for terminal in ("S", "D"):
            lines.append(f"term  {name}_{terminal:<3s} Metal1 {um(fingers[name][terminal])}")
    for name in sorted(switches):
        for terminal in ("S", "D"):
            lines.append(f"term  {name}_{terminal:<5s} Metal1 {um(switches[name][terminal])}")
    order = {"VDD": 0, "VBE1": 1, "VBE2": 2, "TBUS": 3}
    for name, layer, x, y in sorted(points, key=lambda p: (order[p[0]], p[2])):
        lines.append(f"point {name:<10s} {layer} {x:9.3f} {y:8.3f}")
    (folder / f"{CELL}.nodes").write_text("\n".join(lines) + "\n")
    print(f"unit_paths.py: {len(fingers)} fingers, {len(switches)} switches, {len(points)} pin points")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: unit_paths.py GDS FOLDER")
    main(Path(sys.argv[1]), Path(sys.argv[2]))
