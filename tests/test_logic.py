# =============================================================================
# test_logic.py
# Known answers for the logic bench's reading of the testbench summary
# =============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import logic  # noqa: E402

SUMMARY = "unknown outputs: 2\nFAIL at 10 ns: code 3\n12 passed, 3 failed\n"


def test_summary_gives_failures_unknowns_and_passes():
    assert logic.figures(SUMMARY) == {"failures": 3, "unknown_outputs": 2, "passed": 12}


def test_summary_keeps_passed_and_failed_apart():
    found = logic.figures("unknown outputs: 0\n3 passed, 12 failed\n")
    assert found["failures"] == 12 and found["passed"] == 3


@pytest.mark.parametrize("text", [
    "",
    "unknown outputs: 0\n",
    "12 passed, 0 failed\n",
    "unknown outputs: x\n12 passed, 0 failed\n",
    "unknown outputs: 0\n12 passed, 0 failed\n12 passed, 0 failed\n",
    "unknown outputs: 0\nunknown outputs: 1\n12 passed, 0 failed\n",
])
def test_missing_or_garbled_summary_raises(text):
    with pytest.raises(logic.LogicError):
        logic.figures(text)
