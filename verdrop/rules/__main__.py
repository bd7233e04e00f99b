# Ring and dummy check of GDS files

import argparse
import sys

from verdrop.rules.check import LayoutError, check_file


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m verdrop.rules",
                                     description="Check guard rings and row dummies in GDS files.")
    parser.add_argument("gds", nargs="+", help="GDS files to check")
    args = parser.parse_args(argv)
    failed = False
    for path in args.gds:
        try:
            findings, cells = check_file(path)
        except LayoutError as error:
            print(f"error: {error}")
            failed = True
            continue
        for finding in findings:
            print(f"fail {finding}")
        if findings:
            failed = True
        else:
            print(f"pass {path}: {', '.join(cells)}: rings closed, dummies at every row end")
    print("rules: FAIL" if failed else "rules: PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
