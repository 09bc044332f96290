#!/usr/bin/env python3
# =============================================================================
# flow_figures.py
# Route and slack figures from the OpenROAD flow's metrics
# =============================================================================

import json
import math
import pathlib
import sys

# ORFS's worst slacks are taken over every corner it has loaded.
FIGURES = {
    "route_violations": "detailedroute__route__drc_errors",
    "setup_slack_ns":   "finish__timing__setup__ws",
    "hold_slack_ns":    "finish__timing__hold__ws",
}
SHOWN = {
    "cell_count": "finish__design__instance__count__stdcell",
    "clock_skew_clk_ns": "finish__clock__skew__setup",
}


class FlowError(Exception):
    pass


def metrics(folder):
    """Every stage's metrics of a flow run, later stages over earlier ones."""
    paths = sorted(pathlib.Path(folder).glob("*.json"))
    if not paths:
        raise FlowError(f"no metrics in {folder}")
    found = {}
    for path in paths:
        try:
            found.update(json.loads(path.read_text()))
        except (ValueError, OSError) as error:
            raise FlowError(f"{path}: {error}")
    return found


def figures(found):
    """The rows' figures, each a finite number, and the figures shown beside them."""
    result = {}
    for name, key in FIGURES.items():
        value = found.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"{key} is {value!r}, not a number")
        result[name] = value
    for name, key in SHOWN.items():
        if isinstance(found.get(key), (int, float)):
            result[name] = found[key]
    return result


def main(arguments):
    if len(arguments) != 1:
        print("usage: flow_figures.py LOG_FOLDER", file=sys.stderr)
        return 2
    try:
        result = figures(metrics(arguments[0]))
    except FlowError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
