#!/usr/bin/env python3
"""Runs the unit tests under tests/ and ends with one 'N passed, N failed' line."""

import sys
import unittest
from pathlib import Path


def main():
    root = Path(__file__).resolve().parent.parent
    suite = unittest.defaultTestLoader.discover(str(root / "tests"))
    result = unittest.TextTestRunner(verbosity=1).run(suite)
    failed = len(result.failures) + len(result.errors) + len(result.unexpectedSuccesses)
    passed = result.testsRun - failed - len(result.skipped)
    print(f"unit tests: {passed} passed, {failed} failed" + f", {len(result.skipped)} skipped" * bool(result.skipped))
    return 0 if result.testsRun and not failed and not result.skipped else 1


if __name__ == "__main__":
    sys.exit(main())
