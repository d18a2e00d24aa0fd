"""The command-line frame shared by the scripts that signoff runs after a deck."""

import math
import os
import sys


def raw_path(arguments, raw_name, error):
    """The raw file named on the command line, or raw_name in signoff's run folder."""
    if len(arguments) > 1:
        raise error(f"usage: {os.path.basename(sys.argv[0])} [RAWFILE]")
    if arguments:
        return arguments[0]
    if os.environ.get("SIGNOFF_DIR"):
        return os.path.join(os.environ["SIGNOFF_DIR"], raw_name)
    raise error("SIGNOFF_DIR is not set and no raw file was given")


def print_figures(results, error):
    """Print every figure as 'name = value', none unless all are finite."""
    for name, value in results.items():
        if not math.isfinite(value):
            raise error(f"{name} is not finite ({value})")
    for name, value in results.items():
        print(f"{name} = {value:.4f}")


def run(main, tag):
    """Run main on the arguments; a read or value error is one line on stderr and exit status 1."""
    try:
        main(sys.argv[1:])
    except (OSError, ValueError) as error:
        print(f"{tag}: {error}", file=sys.stderr)
        sys.exit(1)
