import math
import sys
from pathlib import Path

import klayout.db as db

# RULE TABLE
# Layers as (layer, datatype) from sg13g2.lyp, values in um from sg13g2_tech_default.json.
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_RULE = "LU.b"
RULES = {
    "LU.b": {"layer": "Activ", "distance": 20.0},
    "M1.e": {"layer": "Metal1", "width": 0.30, "run": 1.0, "space": 0.22},
    "M1.f": {"layer": "Metal1", "width": 10.0, "run": 10.0, "space": 0.60},
    "M2.e": {"layer": "Metal2", "width": 0.39, "run": 1.0, "space": 0.24},
    "M2.f": {"layer": "Metal2", "width": 10.0, "run": 10.0, "space": 0.60},
    "M3.e": {"layer": "Metal3", "width": 0.39, "run": 1.0, "space": 0.24},
    "M3.f": {"layer": "Metal3", "width": 10.0, "run": 10.0, "space": 0.60},
    "M4.e": {"layer": "Metal4", "width": 0.39, "run": 1.0, "space": 0.24},
    "M4.f": {"layer": "Metal4", "width": 10.0, "run": 10.0, "space": 0.60},
    "M5.e": {"layer": "Metal5", "width": 0.39, "run": 1.0, "space": 0.24},
    "M5.f": {"layer": "Metal5", "width": 10.0, "run": 10.0, "space": 0.60},
    "TM2.bR": {"layer": "TopMetal2", "width": 5.0, "run": 50.0, "space": 5.0, "excluded": "IND"},
}

CIRCLE_POINTS = 256
DIGISUB_BORDER = 0.001


class LayoutError(Exception):
    pass


# LAYOUT INPUT
def read_top_cell(path):
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    with path.open("rb") as stream:
        header = stream.read(4)
    if header != b"\x00\x06\x00\x02":
        raise LayoutError(f"{path}: not a GDS file (no HEADER record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS ({error})") from error

    top_cells = layout.top_cells()
    if not top_cells:
        raise LayoutError(f"{path}: no top cell")
    if len(top_cells) > 1:
        named = [cell for cell in top_cells if cell.name == path.stem]
        if len(named) != 1:
            names = ", ".join(cell.name for cell in top_cells)
            raise LayoutError(f"{path}: several top cells ({names}) and none named {path.stem}")
        top_cells = named
    top = top_cells[0]
    if top.bbox().empty():
        raise LayoutError(f"{path}: top cell {top.name} is empty")
    return layout, top


class Shapes:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.regions = {}

    def __getitem__(self, name):
        if name not in self.regions:
            layer, datatype = LAYERS[name]
            index = self.layout.find_layer(layer, datatype)
            region = db.Region()
            if index is not None:
                region = db.Region(self.top.begin_shapes_rec(index))
            self.regions[name] = region.merged()
        return self.regions[name]

    def units(self, microns):
        return round(microns / self.layout.dbu)

    def microns(self, box):
        dbu = self.layout.dbu
        return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) ({box.right * dbu:.3f}, {box.top * dbu:.3f})"


# LU.b
def circle(radius, points):
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / points)),
                 round(radius * math.sin(2 * math.pi * k / points)))
        for k in range(points)
    ])


def tie_violations(shapes):
    rule = RULES[TIE_RULE]
    extent = db.Region(shapes.top.bbox())
    digisub = shapes["DigiSub"]
    digisub_border = digisub - digisub.sized(-max(1, shapes.units(DIGISUB_BORDER)))
    pwell = extent - shapes["PWell.block"] - shapes["NWell"] - digisub_border

    activ = shapes["Activ"]
    n_active = (activ - (shapes["pSD"] + shapes["nSD.block"])) & pwell
    ties = (activ & shapes["pSD"]) & pwell

    # The circle has its vertices on the radius, so the reach falls short by
    # under 2 nm on diagonals and never exceeds the rule.
    reach = ties.minkowski_sum(circle(shapes.units(rule["distance"]), CIRCLE_POINTS))
    uncovered = (n_active - reach).merged()

    violations = []
    for area in n_active.merged().interacting(uncovered).each():
        outside = uncovered & db.Region(area)
        if not outside.is_empty():
            violations.append((TIE_RULE, rule["layer"], outside.bbox()))
    return violations


# WIDE-METAL SPACING
def wide_space_violations(shapes):
    violations = []
    for name, rule in RULES.items():
        if "space" not in rule:
            continue
        metal = shapes[rule["layer"]]
        if metal.is_empty():
            continue

        source = metal - shapes[rule["excluded"]] if "excluded" in rule else metal
        half_width = shapes.units(rule["width"] / 2)
        wide = source.sized(-half_width).sized(half_width) & source

        # Shielding is off because the metal edge lying on a wide edge would
        # shield that wide line from every neighbour.
        pairs = metal.separation_check(
            wide, shapes.units(rule["space"]),
            min_projection=shapes.units(rule["run"]) + 1,
            shielded=False,
        )
        markers = db.Region()
        for pair in pairs.each():
            marker = pair.polygon(0)
            markers.insert(marker if marker.area() > 0 else pair.polygon(1))
        for marker in markers.merged().each():
            violations.append((name, rule["layer"], marker.bbox()))
    return violations


# REPORT
def check(path):
    layout, top = read_top_cell(path)
    shapes = Shapes(layout, top)
    used = {rule["layer"] for rule in RULES.values()}
    if all(shapes[name].is_empty() for name in used):
        raise LayoutError(f"{path}: top cell {top.name} has no shape on "
                          + ", ".join(f"{name} {LAYERS[name][0]}/{LAYERS[name][1]}" for name in sorted(used)))

    ties = tie_violations(shapes)
    spacing = wide_space_violations(shapes)
    print(f"{top.name}.lu_b_violations = {len(ties)}")
    print(f"{top.name}.wide_space_violations = {len(spacing)}")
    for rule, layer, box in ties + spacing:
        number, datatype = LAYERS[layer]
        print(f"{top.name} {rule} {layer} {number}/{datatype} at {shapes.microns(box)} um")
    return len(ties) + len(spacing)


def main(arguments):
    if not arguments:
        print("usage: rules.py GDS [GDS ...]", file=sys.stderr)
        return 2

    status = 0
    for argument in arguments:
        try:
            if check(Path(argument)):
                status = max(status, 1)
        except LayoutError as error:
            print(f"rules.py: {error}", file=sys.stderr)
            status = 2
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
