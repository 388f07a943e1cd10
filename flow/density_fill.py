# Density fill for the sequencer block

import sys

import klayout.db as db

# Keep-outs follow the maximal deck's filler rules (AFil, GFil, MxFil), and the
# kit filler's wider ones where it has them: Activ filler stays 1.1 um from
# GatPoly and Cont and 1 um from NWell, as sg13g2_filler_ActGatP does.
EDGE = 0.5
ACTIV_KEEPOUT = {(1, 0): 0.42, (5, 0): 1.1, (6, 0): 1.1, (31, 0): 1.0,
                 (26, 0): 1.0, (46, 21): 1.5, (1, 22): 0.42}
GATPOLY_KEEPOUT = {(1, 0): 1.1, (5, 0): 1.1, (6, 0): 1.1, (14, 0): 1.1,
                   (7, 21): 1.1, (28, 0): 1.1, (31, 0): 1.1, (26, 0): 1.1,
                   (5, 22): 0.8}
METAL_KEEPOUT = 0.6
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67}
FILLER = 22

# Stop adding passes once a layer is this dense over the die
TARGET = 0.42

# Diffusion units: a 4.4 x 3.6 um Activ filler crossed by two 1.0 um GatPoly
# filler bars that overhang it by 0.3 um (GFil.j asks 0.18), then Activ alone
DIFFUSION_PASSES = [
    ((5.0, 5.0), 0.8, {"Activ": [(0.0, 0.0, 4.4, 3.6)],
                       "GatPoly": [(0.7, -0.3, 1.7, 3.9), (2.7, -0.3, 3.7, 3.9)]}),
    ((2.6, 2.6), 0.8, {"Activ": [(0.0, 0.0, 1.8, 1.8)]}),
]

# Metal units from 4 um squares down to the minimum filler width
METAL_PASSES = [
    ((5.0, 5.0), 1.0, {"Metal": [(0.0, 0.0, 4.0, 4.0)]}),
    ((2.6, 2.6), 0.6, {"Metal": [(0.0, 0.0, 2.0, 2.0)]}),
    ((1.6, 1.6), 0.6, {"Metal": [(0.0, 0.0, 1.0, 1.0)]}),
]


def shapes(layout, top, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def microns(value, dbu):
    return int(round(value / dbu))


def place(area, pitch, unit, dbu):
    step_x = microns(pitch[0], dbu)
    step_y = microns(pitch[1], dbu)
    parts = {name: [db.Box(*(microns(v, dbu) for v in box)) for box in boxes]
             for name, boxes in unit.items()}
    hull = db.Box()
    for boxes in parts.values():
        for box in boxes:
            hull += box
    bbox = area.bbox()
    result = {name: db.Region() for name in parts}
    if bbox.empty():
        return result, db.Region()

    # Place a unit only where the whole of it fits
    candidates = db.Region()
    candidates.merged_semantics = False
    x0 = bbox.left - (bbox.left % step_x) - step_x
    y0 = bbox.bottom - (bbox.bottom % step_y) - step_y
    for x in range(x0, bbox.right + step_x, step_x):
        for y in range(y0, bbox.top + step_y, step_y):
            candidates.insert(hull.moved(x, y))
    kept = candidates.inside(area)
    for polygon in kept.each():
        box = polygon.bbox()
        dx, dy = box.left - hull.left, box.bottom - hull.bottom
        for name, boxes in parts.items():
            for part in boxes:
                result[name].insert(part.moved(dx, dy))
    return result, kept


def fill_layer(areas, passes, existing, die_area, dbu):
    found = {}
    blocked = db.Region()
    for area, (pitch, spacing, unit) in zip(areas, passes):
        total = (existing + sum(found.values(), db.Region())).merged().area()
        if total / die_area >= TARGET:
            break
        placed, hulls = place(area - blocked, pitch, unit, dbu)
        for name, region in placed.items():
            found[name] = found.get(name, db.Region()) + region
        blocked += hulls.sized(microns(spacing, dbu))
    return found


def keepout(layout, top, rules, dbu):
    region = db.Region()
    for (layer, datatype), distance in rules.items():
        region += shapes(layout, top, layer, datatype).sized(microns(distance, dbu))
    return region.merged()


def density(layout, top, layer, extra, die_area):
    region = shapes(layout, top, layer, 0) + shapes(layout, top, layer, FILLER) + extra
    return 100 * region.merged().area() / die_area


def main(path_in, path_out):
    layout = db.Layout()
    layout.read(path_in)
    top = layout.top_cell()
    dbu = layout.dbu

    # Drop the filler of an earlier pass, so that a rerun on a filled GDS gives the same layout
    fill_name = top.name + "_density_fill"
    if layout.has_cell(fill_name):
        layout.delete_cell(layout.cell(fill_name).cell_index())
        print(f"density_fill: removed the earlier {fill_name}")
    fill = layout.create_cell(fill_name)
    outline = db.Region(top.bbox())
    die_area = outline.area()
    die = outline.sized(-microns(EDGE, dbu))

    # Activ and GatPoly filler
    activ_only = die - keepout(layout, top, ACTIV_KEEPOUT, dbu)
    both = activ_only - keepout(layout, top, GATPOLY_KEEPOUT, dbu)
    activ_drawn = shapes(layout, top, 1, 0) + shapes(layout, top, 1, FILLER)
    found = fill_layer([both, activ_only], DIFFUSION_PASSES, activ_drawn, die_area, dbu)
    for name, layer in (("Activ", 1), ("GatPoly", 5)):
        region = found.get(name, db.Region())
        share = density(layout, top, layer, region, die_area)
        fill.shapes(layout.layer(layer, FILLER)).insert(region)
        print(f"density_fill: {region.count()} {name} filler shapes, {share:.1f}% of the die")

    # Metal filler, layer by layer
    for name, layer in METALS.items():
        drawn = (shapes(layout, top, layer, 0) + shapes(layout, top, layer, 2)
                 + shapes(layout, top, layer, FILLER)).merged()
        area = die - drawn.sized(microns(METAL_KEEPOUT, dbu))
        found = fill_layer([area] * len(METAL_PASSES), METAL_PASSES, drawn, die_area, dbu)
        region = found.get("Metal", db.Region())
        share = density(layout, top, layer, region, die_area)
        fill.shapes(layout.layer(layer, FILLER)).insert(region)
        print(f"density_fill: {region.count()} {name} filler shapes, {share:.1f}% of the die")

    top.insert(db.CellInstArray(fill.cell_index(), db.Trans()))
    layout.write(path_out)
    print(f"density_fill: wrote {path_out}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: density_fill.py IN.gds OUT.gds")
    main(sys.argv[1], sys.argv[2])
