# ------------------------------------------------------------------------------
# __main__.py   trim codes from a readings file
# ------------------------------------------------------------------------------

import argparse
import json
import sys

from .design import DESIGN
from .routine import TrimError, reading_names, trim


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m trim",
        description="Trim codes from six VREF readings in volts "
                    f"({', '.join(reading_names(DESIGN))}), taken at nominal codes.")
    parser.add_argument("readings", help="JSON file with one object of readings")
    args = parser.parse_args(argv)

    try:
        with open(args.readings) as handle:
            readings = json.load(handle)
    except OSError as error:
        print(f"trim: cannot read {args.readings}: {error.strerror}", file=sys.stderr)
        return 2
    except json.JSONDecodeError as error:
        print(f"trim: {args.readings} is not valid JSON: {error}", file=sys.stderr)
        return 2

    try:
        result = trim(readings)
    except TrimError as error:
        print(f"trim: refused: {error}", file=sys.stderr)
        return 1

    for name, value in result.codes.items():
        print(f"{name:<20} = {value}")
    for name, value in result.figures.items():
        print(f"{name:<20} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
