#!/usr/bin/env python3
# ============================================================================
# run_metal_tests.py  Run the path resistance cases
# ============================================================================
import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))
from wire_ohm import path_ohm  # noqa: E402

# A case gives "expect" (ohm, within TOLERANCE) or "error", a fragment of
# the message that path_ohm must raise.
TOLERANCE = 1e-4


def run_case(case):
    """Returns a problem, or None when the case is as expected."""
    try:
        value = path_ohm(case["path"])
    except ValueError as error:
        if "error" in case and case["error"] in str(error):
            return None
        return f"raised: {error}"
    if "error" in case:
        return f"gave {value:.6g} ohm, expected an error about {case['error']!r}"
    if not math.isfinite(value) or abs(value - case["expect"]) > TOLERANCE:
        return f"gave {value:.6g} ohm, expected {case['expect']:.6g}"
    return None


def main():
    files = sorted(CASES.glob("metal_*.json"))
    if not files:
        print(f"no metal cases in {CASES}")
        return 1
    passed = failed = 0
    for path in files:
        for case in json.loads(path.read_text())["cases"]:
            problem = run_case(case)
            name = f"{path.stem}/{case['name']}"
            if problem:
                failed += 1
                print(f"FAIL {name}: {problem}")
            else:
                passed += 1
                print(f"ok   {name}")
    print(f"metal: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
