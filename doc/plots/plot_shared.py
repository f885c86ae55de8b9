import math
import re
import sys

# one style a corner in every plot
CORNER_STYLES = {
    "typ": {"color": "C0", "marker": "o"},
    "slow": {"color": "C1", "marker": "s"},
    "fast": {"color": "C2", "marker": "^"},
    "slow_cold": {"color": "C3", "marker": "v", "linestyle": "--"},
}


class PlotError(Exception):
    pass


def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise PlotError(f"{path} is not text")


def read_figure(path, name):
    values = []
    for number, line in enumerate(read_lines(path), 1):
        match = re.match(rf"^{re.escape(name)}\s*=\s*(.*?)\s*$", line)
        if not match:
            continue
        try:
            value = float(match.group(1))
        except ValueError:
            raise PlotError(f"{path}:{number}: '{match.group(1)}' is not a number")
        if not math.isfinite(value):
            raise PlotError(f"{path}:{number}: {name} is not finite")
        values.append(value)
    if not values:
        raise PlotError(f"{path}: no figure {name}")
    if any(value != values[0] for value in values):
        raise PlotError(f"{path}: {name} is printed with different values")
    return values[0]


def run(main, script):
    try:
        main()
    except PlotError as error:
        print(f"{script}: {error}", file=sys.stderr)
        sys.exit(1)
    except OSError as error:
        print(f"{script}: cannot write {error.filename}: {error.strerror}", file=sys.stderr)
        sys.exit(1)
