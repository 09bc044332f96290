#!/usr/bin/env python3
# =============================================================================
# supply_table.py
# Codes against the supply, from the supply bench's logs
# =============================================================================

import argparse
import re
import sys

INPUTS = (0.5, 0.9, 1.3)
SUPPLIES = (1.62, 1.80, 1.98)
MIDDLE = 0.9

# Supplies printed by the bench to 0.1 mV
SUPPLY_TOLERANCE = 1e-3

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


class SupplyError(Exception):
    pass


# -----------------------------------------------------------------------------
# Logs
# -----------------------------------------------------------------------------

def figure_name(level):
    return "code_" + f"{level:.1f}".replace(".", "v")


def read_run(text, source):
    """Supply and codes of one bench log, each printed exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            name, value = match.groups()
            if name in found:
                raise SupplyError(f"{source}: {name} printed twice")
            found[name] = value
    try:
        vdd = float(found["vdd"])
    except KeyError:
        raise SupplyError(f"{source}: no vdd")
    except ValueError:
        raise SupplyError(f"{source}: vdd {found['vdd']!r} is not a number")
    codes = {}
    for level in INPUTS:
        name = figure_name(level)
        if name not in found:
            raise SupplyError(f"{source}: no {name}")
        if not found[name].isdigit():
            raise SupplyError(f"{source}: {name} {found[name]!r} is not a code")
        codes[level] = int(found[name])
    return {"vdd": vdd, "codes": codes}


def by_supply(runs):
    """Runs keyed by the specified supply, exactly one run for each."""
    table = {}
    for run in runs:
        matches = [supply for supply in SUPPLIES if abs(run["vdd"] - supply) <= SUPPLY_TOLERANCE]
        if not matches:
            raise SupplyError(f"a run at {run['vdd']} V is at none of the supplies")
        if matches[0] in table:
            raise SupplyError(f"two runs at {matches[0]} V")
        table[matches[0]] = run
    missing = [supply for supply in SUPPLIES if supply not in table]
    if missing:
        raise SupplyError("no run at " + ", ".join(f"{supply} V" for supply in missing))
    return table


def read_runs(paths):
    runs = []
    for path in paths:
        try:
            with open(path, encoding="utf-8") as handle:
                text = handle.read()
        except (OSError, UnicodeDecodeError) as error:
            raise SupplyError(f"cannot read {path}: {error}")
        runs.append(read_run(text, path))
    return by_supply(runs)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def slope(table, low, high, level=MIDDLE):
    """Code change at one input per 100 mV of supply between two supplies."""
    first, second = table[low], table[high]
    return (second["codes"][level] - first["codes"][level]) / ((second["vdd"] - first["vdd"]) / 0.1)


def sensitivity(table):
    return {
        "whole": slope(table, SUPPLIES[0], SUPPLIES[2]),
        "low": slope(table, SUPPLIES[0], SUPPLIES[1]),
        "high": slope(table, SUPPLIES[1], SUPPLIES[2]),
    }


def differences(table, check):
    """Code differences of a check run from the main one, at every supply and input."""
    return [check[supply]["codes"][level] - table[supply]["codes"][level]
            for supply in SUPPLIES for level in INPUTS]


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def print_codes(table, title):
    print(title)
    print("Supply (V)  " + "  ".join(f"{level:.1f} V" for level in INPUTS))
    for supply in SUPPLIES:
        print(f"{table[supply]['vdd']:<10.2f}  " + "  ".join(f"{table[supply]['codes'][level]:5d}" for level in INPUTS))


def main(arguments):
    parser = argparse.ArgumentParser(description="Codes against the supply and their sensitivity at 0.9 V")
    parser.add_argument("logs", nargs="+", help="logs of the supply bench, one for each supply")
    parser.add_argument("--ring", nargs="+", default=[], help="logs of the same inputs on timed frame signals")
    options = parser.parse_args(arguments)
    try:
        table = read_runs(options.logs)
        check = read_runs(options.ring) if options.ring else None
    except SupplyError as error:
        print(f"supply_table: {error}", file=sys.stderr)
        return 1

    print_codes(table, "Codes at tt, controller in Icarus")
    result = sensitivity(table)
    print()
    print(f"Code change at {MIDDLE} V per 100 mV of supply")
    print(f"{SUPPLIES[0]:.2f} to {SUPPLIES[2]:.2f} V  {result['whole']:+.2f}")
    print(f"{SUPPLIES[0]:.2f} to {SUPPLIES[1]:.2f} V  {result['low']:+.2f}")
    print(f"{SUPPLIES[1]:.2f} to {SUPPLIES[2]:.2f} V  {result['high']:+.2f}")
    if check:
        print()
        print_codes(check, "Codes at tt, timed frame signals")
        spread = differences(table, check)
        print(f"ring_differences = {sum(1 for difference in spread if difference)}")
        print(f"ring_largest_difference = {max(abs(difference) for difference in spread)}")
    print(f"sensitivity_codes_per_100mv = {result['whole']:.3f}")
    print(f"sensitivity_low_half = {result['low']:.3f}")
    print(f"sensitivity_high_half = {result['high']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
