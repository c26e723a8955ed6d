import argparse
import math
import os
import sys

import klayout.db as kdb

LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Every drawn core has devices, contacts and first metal.
REQUIRED = ("Activ", "Cont", "pSD", "Metal1")

# LATCH-UP
LATCHUP_REACH_UM = 20.0
# The reach is a polygon inscribed in the 20 um circle, so the check never
# passes a point that is farther; it errs by at most 20 um (1 - cos(pi/256)).
CIRCLE_POINTS = 256

# WIDE-METAL SPACING
# (name, layer, wider than, run above, space), all in um
WIDE_SPACING = [
    ("M1.wide", "Metal1", 0.30, 1.0, 0.22),
    ("M1.huge", "Metal1", 10.0, 10.0, 0.60),
]
for _metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
    _short = "M" + _metal[-1]
    WIDE_SPACING += [
        (f"{_short}.wide", _metal, 0.39, 1.0, 0.24),
        (f"{_short}.huge", _metal, 10.0, 10.0, 0.60),
    ]
WIDE_SPACING.append(("TM2.wide", "TopMetal2", 5.0, 50.0, 5.0))


class RuleError(Exception):
    pass


def read_layout(path):
    """(layout, top cell, {name: region or None when the layer is absent})."""
    if not os.path.isfile(path):
        raise RuleError(f"no layout file {path}")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: expected one top cell, found {len(tops)}")
    top = tops[0]
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            regions[name] = None
            continue
        region = kdb.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged() if not region.is_empty() else None
    missing = [name for name in REQUIRED if regions[name] is None]
    if missing:
        raise RuleError(f"{path}: no shapes on {', '.join(missing)}")
    return layout, top, regions


def units(layout, microns):
    return int(round(microns / layout.dbu))


def circle(layout, radius_um):
    radius = radius_um / layout.dbu
    points = [kdb.Point(int(math.floor(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS) + 0.5)),
                        int(math.floor(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS) + 0.5)))
              for k in range(CIRCLE_POINTS)]
    # rounding may push a vertex out by half a unit; pull every vertex in by one
    shrunk = [kdb.Point(p.x - (1 if p.x > 0 else -1 if p.x < 0 else 0),
                        p.y - (1 if p.y > 0 else -1 if p.y < 0 else 0)) for p in points]
    return kdb.Polygon(shrunk)


def latchup(layout, regions):
    """N+ active outside the n-well that lies farther than the reach from every contacted substrate tie."""
    active = regions["Activ"]
    plus = regions["pSD"]
    well = regions["NWell"] if regions["NWell"] is not None else kdb.Region()
    n_active = (active - plus) - well
    ties = ((active & plus) - well).interacting(regions["Cont"])
    if n_active.is_empty():
        return []
    if ties.is_empty():
        return list(n_active.merged().each())
    reach = ties.minkowski_sum(circle(layout, LATCHUP_REACH_UM)).merged()
    return list((n_active - reach).merged().each())


def wide_spacing(layout, region, wider_um, run_um, space_um):
    """Edge pairs closer than space between any metal and a part wider than wider_um, over a run above run_um."""
    half = units(layout, wider_um) // 2 + 1
    wide = region.sized(-half).sized(half) & region
    if wide.is_empty():
        return []
    pairs = region.separation_check(wide, units(layout, space_um), False, kdb.Region.Euclidian,
                                    None, units(layout, run_um) + 1, None)
    return list(pairs.each())


def check(path):
    """{rule: violation count} and the lines of a report."""
    layout, top, regions = read_layout(path)
    counts = {}
    report = [f"layout: {path} (top cell {top.name})"]

    lost = latchup(layout, regions)
    counts["LU.b"] = len(lost)
    for polygon in lost[:10]:
        box = polygon.bbox().to_dtype(layout.dbu)
        report.append(f"LU.b: N+ active beyond {LATCHUP_REACH_UM:g} um of a substrate tie at {box}")

    for rule, layer, wider, run, space in WIDE_SPACING:
        region = regions[layer]
        if region is None:
            report.append(f"{rule}: no {layer} drawn")
            counts[rule] = 0
            continue
        pairs = wide_spacing(layout, region, wider, run, space)
        counts[rule] = len(pairs)
        for pair in pairs[:10]:
            box = pair.bbox().to_dtype(layout.dbu)
            report.append(f"{rule}: {layer} closer than {space:g} um beside a line wider than"
                          f" {wider:g} um at {box}")
    return counts, report


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS file")
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        counts, report = check(args.gds)
    except RuleError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1
    for line in report:
        print(line)
    for rule, count in counts.items():
        print(f"{rule}: {count}")
    print(f"violations = {sum(counts.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
