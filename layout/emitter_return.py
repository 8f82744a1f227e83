# ----------------------------------------------------------------------------
# emitter_return.py
# Emitters that reach a VSS pin through metal alone
# ----------------------------------------------------------------------------
#
# Usage: emitter_return.py GDS CELL
#
# LVS joins every substrate tie into one net, so a return that runs from
# one emitter to the next through a device's p+ ring passes it, as it
# passes DRC. This check follows each npn13G2 emitter through metal and
# vias only, never through a contact to diffusion, and names every emitter
# that reaches no VSS pin label that way. Exit 0 when all reach one, 1 when
# some don't, 2 when the check can't run.

import sys

import klayout.db as db

# Metal and via layers in stack order: (metal, via above it)
STACK = [
    ((8, 0), (19, 0)),
    ((10, 0), (29, 0)),
    ((30, 0), (49, 0)),
    ((50, 0), (66, 0)),
    ((67, 0), (125, 0)),
    ((126, 0), (133, 0)),
    ((134, 0), None),
]
DEVICE = "npn13G2"
PIN = "VSS"


def fail(message):
    print(f"emitter_return: {message}")
    sys.exit(2)


def main(gds, cell_name):
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        fail(f"can't read {gds}: {error}")
    cell = layout.cell(cell_name)
    if cell is None:
        fail(f"no cell {cell_name} in {gds}")

    def region(spec):
        index = layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    metals = [region(metal) for metal, _ in STACK]
    vias = [region(via) if via else db.Region() for _, via in STACK]

    # VSS pins: texts on a metal's own text or pin purpose
    pins = []
    for level, (metal, _) in enumerate(STACK):
        for purpose in (25, 2):
            index = layout.find_layer(metal[0], purpose)
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                if shape.is_text() and shape.text_string == PIN:
                    pins.append((level, shape.text_pos))
    if not pins:
        fail(f"{cell_name} has no {PIN} pin label on metal")

    # Emitter metal of the device cell, from its own E text
    device = layout.cell(DEVICE)
    if device is None:
        fail(f"{cell_name} holds no {DEVICE}")
    own = db.Region(device.begin_shapes_rec(layout.find_layer(*STACK[0][0]))).merged()
    emitter = None
    for index in layout.layer_indexes():
        for shape in device.shapes(index).each():
            if shape.is_text() and shape.text_string == "E":
                hits = [p for p in own.each() if p.bbox().contains(shape.text_pos)]
                if len(hits) == 1:
                    emitter = hits[0]
    if emitter is None:
        fail(f"no Metal1 under the E text of {DEVICE}")

    instances = [inst for inst in cell.each_inst() if inst.cell.name == DEVICE]
    if not instances:
        fail(f"{cell_name} holds no {DEVICE}")

    missed = []
    for number, inst in enumerate(instances):
        name = inst.property(61) or f"{DEVICE}_{number}"
        seed = db.Region(emitter.transformed(inst.cplx_trans))
        net = [metals[0].interacting(seed)] + [db.Region() for _ in STACK[1:]]
        grown = True
        while grown:
            grown = False
            for level in range(len(STACK) - 1):
                cuts = vias[level].interacting(net[level]) | vias[level].interacting(net[level + 1])
                up = (metals[level + 1].interacting(cuts) | net[level + 1]).merged()
                down = (metals[level].interacting(cuts) | net[level]).merged()
                if up.area() != net[level + 1].area() or down.area() != net[level].area():
                    grown = True
                net[level + 1] = up
                net[level] = down
        reached = any(net[level].interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count()
                      for level, point in pins)
        if not reached:
            missed.append(name)

    if missed:
        print(f"emitter_return: {len(missed)} of {len(instances)} {DEVICE} emitters reach no "
              f"{PIN} pin through metal: {' '.join(missed)}")
        sys.exit(1)
    print(f"emitter_return: all {len(instances)} {DEVICE} emitters reach a {PIN} pin through metal")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        fail("usage: emitter_return.py GDS CELL")
    main(sys.argv[1], sys.argv[2])
