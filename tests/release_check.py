#!/usr/bin/env python3
"""Verdict of make release-check, from the log of signoff run --release and the open items."""

import argparse
import sys


def verdict(log):
    """The last line of the signoff log, or None when there is none."""
    try:
        with open(log) as stream:
            lines = [line.strip() for line in stream if line.strip()]
    except OSError:
        return None
    return lines[-1] if lines else None


def pending_rows(pending):
    """Rows of the pending list as signoff reads them, or None when the file can't be read."""
    try:
        with open(pending) as stream:
            text = stream.read()
    except OSError:
        return None
    return [line.rstrip() for line in text.split("\n") if line.strip() and not line.lstrip().startswith("#")]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="what signoff run signoff/bias.toml --release printed")
    parser.add_argument("pending", help="the list of open items (signoff/pending)")
    args = parser.parse_args(argv)
    passed = True

    # signoff's verdict
    last = verdict(args.log)
    if last is None:
        print(f"{args.log} holds no verdict, so signoff did not finish and no release is cut.")
        passed = False
    elif last.split()[:2] == ["SIGNOFF", "PASS"]:
        print(f"signoff ended with: {last}")
    else:
        print(f"signoff ended with: {last}")
        print("A release is cut only on SIGNOFF PASS under the release bars.")
        passed = False

    # open items
    rows = pending_rows(args.pending)
    if rows is None:
        print(f"{args.pending} can't be read, so the open items are unknown and no release is cut.")
        passed = False
    elif rows:
        print(f"\n{args.pending} holds {len(rows)} open rows:")
        for row in rows:
            print(f"  {row}")
        print(
            f"\nNo release is cut while any row of {args.pending} stands. Under --release signoff counts a miss "
            "that a row covers as a fail, and a row for a block that has no configuration yet (NAME:*) still "
            "means that part of the design is not done. Every row must be met and removed first."
        )
        passed = False
    else:
        print(f"{args.pending} is empty.")

    print("\nRelease check passed." if passed else "\nRelease check failed: no release can be cut.")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
