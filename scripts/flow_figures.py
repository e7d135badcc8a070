#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow_figures.py   Slack and routing violations from the flow's metrics
# ------------------------------------------------------------------------------
import argparse
import json
import math
import pathlib
import sys

# figure, metrics file, key
SLACKS = (
    ("setup_slack_ns", "6_report.json", "finish__timing__setup__ws"),
    ("hold_slack_ns", "6_report.json", "finish__timing__hold__ws"),
)
VIOLATIONS = ("route_violations", "5_2_route.json", "detailedroute__route__drc_errors")

# OpenSTA gives a slack of about 1e30 where no path is constrained, which
# would otherwise read as a pass.
UNCONSTRAINED = 1e29


class MetricsError(ValueError):
    pass


def read_metrics(path):
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except OSError as error:
        raise MetricsError(f"{path}: {error.strerror}") from None
    except ValueError:
        raise MetricsError(f"{path}: not valid JSON") from None
    if not isinstance(metrics, dict):
        raise MetricsError(f"{path}: not a table of metrics")
    return metrics


def number(metrics, path, key):
    value = metrics.get(key)
    if value is None:
        raise MetricsError(f"{path}: no {key}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MetricsError(f"{path}: {key} is {value!r}, not a finite number")
    return value


def figures(log_dir):
    """Worst setup and hold slack over the flow's corners, in ns, and the
    detailed router's final violation count."""
    log_dir = pathlib.Path(log_dir)
    cache = {}

    def metrics(name):
        if name not in cache:
            cache[name] = read_metrics(log_dir / name)
        return cache[name]

    found = {}
    for figure, name, key in SLACKS:
        slack = number(metrics(name), log_dir / name, key)
        if abs(slack) >= UNCONSTRAINED:
            raise MetricsError(f"{log_dir / name}: {key} is {slack:g}, so no path is constrained")
        found[figure] = float(slack)

    figure, name, key = VIOLATIONS
    count = number(metrics(name), log_dir / name, key)
    if count < 0 or count != int(count):
        raise MetricsError(f"{log_dir / name}: {key} is {count!r}, not a count")
    found[figure] = int(count)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log_dir", help="the flow's log folder, holding its metrics files")
    args = parser.parse_args(argv)
    try:
        found = figures(args.log_dir)
    except MetricsError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
