import argparse
import json
import math
import re
import sys

ROUTE_METRIC = "detailedroute__route__drc_errors"
SLACK_LINE = re.compile(r"^(\w+) (setup|hold)_slack_ns = (\S+)$")

# sta prints a worst slack of about 1e30 ns when no path is constrained
LARGEST_SLACK_NS = 1000.0


def route_violations(text):
    metrics = json.loads(text)
    if ROUTE_METRIC not in metrics:
        raise ValueError(f"{ROUTE_METRIC} missing from the route metrics")
    count = metrics[ROUTE_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ValueError(f"{ROUTE_METRIC} is {count!r}, not a count")
    return count


def corner_slack(text, corner):
    slacks = {}
    for line in text.splitlines():
        match = SLACK_LINE.match(line.strip())
        if not match or match.group(1) != corner:
            continue
        check = match.group(2)
        if check in slacks:
            raise ValueError(f"{corner} {check} slack printed twice")
        value = float(match.group(3))
        if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
            raise ValueError(f"{corner} {check} slack {match.group(3)} has no constrained path")
        slacks[check] = value
    missing = {"setup", "hold"} - set(slacks)
    if missing:
        raise ValueError(f"{corner} {' and '.join(sorted(missing))} slack missing")
    return min(slacks.values())


def read(path):
    with open(path) as handle:
        return handle.read()


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the controller's flow run")
    parser.add_argument("--route", required=True, help="metrics json of the detailed route step")
    parser.add_argument("--slow", required=True, help="timing log of the slow corner")
    parser.add_argument("--fast", required=True, help="timing log of the fast corner")
    args = parser.parse_args(argv)

    figures = [
        ("route_violations", lambda: route_violations(read(args.route)), "{}"),
        ("slack_slow_ns", lambda: corner_slack(read(args.slow), "slow"), "{:.4f}"),
        ("slack_fast_ns", lambda: corner_slack(read(args.fast), "fast"), "{:.4f}"),
    ]
    failed = False
    for name, measure, form in figures:
        try:
            value = measure()
        except (OSError, ValueError) as error:
            print(f"{name}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{name} = {form.format(value)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
