import argparse
import sys


class CheckError(RuntimeError):
    """A check could not run on its inputs: a missing or garbled file, or a layout it cannot read."""


def command(check, description, run, argv=None):
    """Run a check on GDS CELL FLOORPLAN from the command line: exit 0 on a pass, 1 on a rejection, 2 on an error."""
    parser = argparse.ArgumentParser(prog=f"python -m levrik.check.{check}", description=description)
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("floorplan")
    args = parser.parse_args(argv)
    try:
        return 0 if run(args.gds, args.cell, args.floorplan) else 1
    except CheckError as error:
        print(f"{check} ERROR {args.cell}: {error}", file=sys.stderr)
        return 2
