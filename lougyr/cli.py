"""lougyr command line."""

import argparse
import json
import sys
from pathlib import Path

from . import kits, sizes


def netlist(args):
    from .circuits import vdba
    from .netlist import write

    for name in args.kit or list(kits.KITS):
        kit = kits.kit(name)
        folder = Path(args.out) / kit.name
        write(vdba(kit.name), folder / "vdba.spice", f"vdba for {kit.name}, written by lougyr netlist from lougyr/circuits/vdba.py")
        table = {key: {"w": size.w, "l": size.l} for key, size in sizes.SIZES[kit.name].items()}
        (folder / "vdba.sizes.json").write_text(json.dumps({"kit": kit.name, "vcm": kit.vcm, "ibias": sizes.IBIAS,
                                                             "pair_units": sizes.PAIR_UNITS, "devices": table}, indent=1) + "\n")
        print(f"wrote {folder}/vdba.spice")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lougyr")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("netlist", help="write the netlists of every cell for each kit")
    one.add_argument("--kit", action="append", help="one kit (default: all)")
    one.add_argument("--out", default="build/netlists")
    one.set_defaults(run=netlist)
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except kits.KitError as error:
        print(f"lougyr: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
