# ------------------------------------------------------------------------
# cli.py   the asg command
# ------------------------------------------------------------------------

import argparse
import json
import subprocess
import sys
from pathlib import Path

from . import kit, netlist, rules, template
from .layout import devices as device_geometry

# Placements tried before a cell fails: a count, so runs repeat.
PLACEMENT_TRIES = 6


# ---- place ---------------------------------------------------------------

def command_place(args):
    from .draw.gds import DrawError, draw
    from .place.model import PlaceError, place
    from .route.model import RouteError, route

    if args.tries < 1:
        print("asg place: --tries must be at least 1", file=sys.stderr)
        return 2
    root = Path(args.root)
    schematic = root / "cells" / f"{args.cell}.spice"
    gds = root / "build" / "gds" / f"{args.cell}.gds"
    report = root / "build" / "place" / f"{args.cell}.json"
    gds.unlink(missing_ok=True)

    try:
        cell = netlist.read_cell(schematic, args.cell)
        hard = rules.read_rules(args.rules)
        tech = template.tech()

        # placement, then routing; a placement that won't route is excluded
        excluded, attempts, minimum, narrowest = [], [], 1, None
        for attempt in range(args.tries):
            # After half the tries, widen by a site.
            if attempt == args.tries // 2 and attempt:
                minimum = narrowest + 1
            placement = place(cell, tech, hard, excluded=excluded, min_sites=minimum)
            narrowest = narrowest or placement.sites
            geometry = device_geometry(placement, tech)
            try:
                routing = route(cell, geometry, tech, row_pitch=args.row_pitch)
                break
            except RouteError as error:
                if "infeasible" not in str(error):
                    raise
                attempts.append(str(error))
                excluded.append(placement.stats.pop("signature"))
        else:
            raise RouteError(f"no routable placement in {args.tries} tries; last: {attempts[-1]}")
        placement.stats.pop("signature", None)

        # drawing
        draw(cell, placement, geometry, routing, tech, gds)
    except (netlist.NetlistError, rules.RulesError, kit.KitError,
            PlaceError, RouteError, DrawError) as error:
        print(f"asg place: {args.cell}: {error}", file=sys.stderr)
        return 1

    summary = {
        "cell":       cell.name,
        "width_um":   placement.width / 1000,
        "sites":      placement.sites,
        "placement":  placement.stats,
        "placement_tries": len(attempts) + 1,
        "routing":    routing.stats,
        "columns":    placement.columns,
        "nmos_bottom_um": placement.nmos_bottom / 1000,
        "pmos_top_um":    placement.pmos_top / 1000,
    }
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(json.dumps(summary, indent=2, sort_keys=True) + "\n")
    print(f"asg place: {cell.name}: {placement.sites} sites, "
          f"placement {placement.stats['variables']} variables {placement.stats['constraints']} constraints "
          f"{placement.stats['cpu_s']} s, routing {routing.stats['booleans']} Booleans "
          f"{routing.stats['constraints']} constraints {routing.stats['cpu_s']} s -> {gds}")
    return 0


# ---- lef -----------------------------------------------------------------

def command_lef(args):
    from .views.lef import LefError, write_lef

    root = Path(args.root)
    gds = root / "build" / "gds" / f"{args.cell}.gds"
    schematic = root / "cells" / f"{args.cell}.spice"
    out = root / args.out / f"{args.cell}.lef"
    try:
        write_lef(gds, schematic, args.cell, out)
    except LefError as error:
        print(f"asg lef: {args.cell}: {error}", file=sys.stderr)
        return 1
    print(f"asg lef: {args.cell} -> {out}")
    return 0


# ---- check ---------------------------------------------------------------

def command_check(args):
    corners = [c for c in args.corner.split(",") if c]
    unknown = [c for c in corners if c not in ("typ", "slow")]
    if unknown:
        print(f"asg check: unknown corner {unknown[0]}", file=sys.stderr)
        return 2
    command = ["signoff", "run", "signoff/cell.toml", "-D", f"cell={args.cell}",
               "--only", "drc,lvs,pex"]
    try:
        result = subprocess.run(command, cwd=args.root, capture_output=True, text=True)
    except FileNotFoundError:
        print("asg check: signoff is not on PATH", file=sys.stderr)
        return 1
    lines = [line for line in result.stdout.splitlines() if line.strip()]
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    if not lines:
        print("asg check: signoff printed nothing", file=sys.stderr)
        return 1
    print(lines[-1])
    return result.returncode


# ---- main ----------------------------------------------------------------

def parser():
    top = argparse.ArgumentParser(prog="asg", description="assuredgates hardened cells")
    top.add_argument("--root", default=".", help="project root")
    commands = top.add_subparsers(dest="command", required=True)

    place = commands.add_parser("place", help="place, route and draw one cell")
    place.add_argument("cell")
    place.add_argument("--rules", default="hard.yaml")
    place.add_argument("--tries", type=int, default=PLACEMENT_TRIES,
                       help="placements tried before the cell fails")
    place.add_argument("--row-pitch", type=int, default=template.M1_ROW_PITCH,
                       help="Metal1 row pitch in nm")
    place.set_defaults(run=command_place)

    lef = commands.add_parser("lef", help="write the LEF of one cell from its GDS")
    lef.add_argument("cell")
    lef.add_argument("--out", default="lef")
    lef.set_defaults(run=command_lef)

    check = commands.add_parser("check", help="run the kit's checks on one cell")
    check.add_argument("cell")
    check.add_argument("--corner", default="typ,slow")
    check.set_defaults(run=command_check)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
