#!/usr/bin/env python3
# =============================================================================
# logic.py
# Controller testbench in Icarus, with its reset test
# =============================================================================

import os
import re
import subprocess
import sys

IMAGE = "tb_miyrin_ctrl.vvp"


class LogicError(Exception):
    pass


def one_match(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise LogicError(f"{len(found)} lines of {what} in the testbench output")
    return found[0]


def figures(text):
    """Failed and passed checks, and unknown outputs, from the testbench's own summary."""
    passed, failed = one_match(r"^(\d+) passed, (\d+) failed$", text, "passed and failed checks")
    unknown = one_match(r"^unknown outputs: (\d+)$", text, "unknown outputs")
    return {"failures": int(failed), "unknown_outputs": int(unknown), "passed": int(passed)}


def run(folder):
    """Builds the testbench image through the Makefile's rule and runs it."""
    image = os.path.join(folder, IMAGE)
    build = subprocess.run(["make", "--no-print-directory", "-s", f"LOGIC_BUILD={folder}", image],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise LogicError("testbench did not build:\n" + build.stdout + build.stderr)
    result = subprocess.run(["vvp", "-n", image], capture_output=True, text=True)
    text = result.stdout + result.stderr
    with open(os.path.join(folder, "logic_sim.log"), "w") as handle:
        handle.write(text)
    found = figures(text)
    # The testbench stops with $fatal when a check failed, so only a
    # non-zero exit without failed checks is a broken run.
    if result.returncode != 0 and found["failures"] == 0:
        raise LogicError(f"vvp returned {result.returncode} with no failed check")
    return text, found


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic: SIGNOFF_DIR not set", file=sys.stderr)
        return 2
    try:
        text, found = run(os.path.abspath(folder))
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for line in text.splitlines():
        if line.startswith("FAIL"):
            print(line)
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
