# Compile placement descriptions

import argparse
import sys

from verdrop.compiler.compile import DescriptionError, RoutingError, compile_description, write


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m verdrop.compiler",
                                     description="Write a block's flat netlist and tiled GDS from its placement description.")
    parser.add_argument("description", nargs="+", help="placement descriptions (TOML)")
    parser.add_argument("--spice", help="folder for the netlists")
    parser.add_argument("--gds", help="folder for the GDS files")
    parser.add_argument("--netlist", help="write only the block's netlist, to this file")
    args = parser.parse_args(argv)
    failed = False
    for path in args.description:
        try:
            result = compile_description(path, draw=args.gds is not None)
        except (DescriptionError, RoutingError) as error:
            print(f"error: {error}", file=sys.stderr)
            failed = True
            continue
        if args.netlist:
            with open(args.netlist, "w") as handle:
                handle.write("".join(result.netlists.values()))
            print(f"wrote {args.netlist}")
        for written in write(result, args.spice, args.gds):
            print(f"wrote {written}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
