#!/usr/bin/env python3
"""Space beside wide metal lines, inside a shape as well as between shapes.

The kit's rules M1.e, M1.f, Mn.e and Mn.f ask a larger space beside a line wider than a given
width over a parallel run longer than a given length. The kit's KLayout deck measures them with a
two-layer separation check, which does not measure a gap between two parts of one merged shape
(a notch), so a wide rail strapped to a narrow ring beside it passes that deck. This script
measures the same rules from the wide parts' outer edges to every edge of the layer, so a notch
counts too. Rule values are read from the kit's rule table at run time.

    widespace.py LAYOUT.gds [--rules RULES.json]

Prints one line a rule and one a finding, and exits 1 on any finding and 2 when it can't run.
"""
import argparse
import json
import os
import sys

import klayout.db as db

RULES = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
# rule, GDS layer, key of the space, the width and the parallel run in the kit's rule table
CHECKS = [
    ("M1.e", (8, 0), "M1_e"),
    ("M1.f", (8, 0), "M1_f"),
    ("M2.e", (10, 0), "Mn_e"),
    ("M2.f", (10, 0), "Mn_f"),
    ("M3.e", (30, 0), "Mn_e"),
    ("M3.f", (30, 0), "Mn_f"),
    ("M4.e", (50, 0), "Mn_e"),
    ("M4.f", (50, 0), "Mn_f"),
    ("M5.e", (67, 0), "Mn_e"),
    ("M5.f", (67, 0), "Mn_f"),
]


def rule_values(table, key):
    """Space, width and parallel run (um) of one rule."""
    return float(table[key]), float(table[key + "_w"]), float(table[key + "_cr"])


def findings(layout, layer, space, width, run):
    """Edge pairs closer than space, with a wide part on one side and a run longer than run."""
    index = layout.find_layer(*layer)
    if index is None:
        return []
    top = layout.top_cell()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()

    def dbu(value):
        return int(round(value / layout.dbu))

    # As the kit's deck derives it: what survives shrinking and regrowing by half the width.
    wide = shapes.sized(-dbu(width / 2)).sized(dbu(width / 2))
    # Only the wide parts' edges that are edges of the layer face a gap.
    wide_edges = wide.edges() & shapes.edges()
    pairs = wide_edges.separation_check(
        shapes.edges(), dbu(space), False, db.Metrics.Projection, None, dbu(run + 0.001), None
    )
    return [pair.to_dtype(layout.dbu) for pair in pairs.each()]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("gds")
    parser.add_argument("--rules", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), RULES))
    args = parser.parse_args(argv)
    for path, what in ((args.gds, "layout"), (args.rules, "kit's rule table")):
        if not os.path.isfile(path):
            print(f"error: no {what} at {path}", file=sys.stderr)
            return 2
    with open(args.rules) as handle:
        table = json.load(handle).get("drc_rules")
    if not isinstance(table, dict):
        print(f"error: {args.rules} has no drc_rules table", file=sys.stderr)
        return 2
    layout = db.Layout()
    layout.read(args.gds)
    if layout.top_cell() is None:
        print(f"error: {args.gds} has no single top cell", file=sys.stderr)
        return 2
    # Every rule is read before any is measured, so a run that can't finish prints no figure.
    rules = []
    for name, layer, key in CHECKS:
        try:
            rules.append((name, layer, *rule_values(table, key)))
        except (KeyError, TypeError, ValueError) as error:
            print(f"error: rule {key} is not in the kit's rule table ({error!r})", file=sys.stderr)
            return 2
    total = 0
    for name, layer, space, width, run in rules:
        found = findings(layout, layer, space, width, run)
        total += len(found)
        print(f"{name}: {len(found)} gaps under {space} um beside lines wider than {width} um over more than {run} um")
        for pair in found:
            print(f"  {name} at {pair}")
    print(f"widespace findings = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
