#!/usr/bin/env python3
"""Write tests/cases/step_tt.json, the step run and its frozen twin, from a two-run loop bench's loop.json."""
import argparse
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

KEYS = ("step_errors", "twin_errors", "codes", "flip", "prop_lsb", "integ_lsb")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("loop_json", help="loop.json of a two-run loop bench run")
    parser.add_argument("--output", default=os.path.join("tests", "cases", "step_tt.json"))
    parser.add_argument("--run", required=True, help="what made the loop.json, recorded in the case")
    args = parser.parse_args()

    with open(args.loop_json) as handle:
        record = json.load(handle)
    missing = [key for key in KEYS if key not in record]
    if missing:
        sys.exit(f"{args.loop_json}: no {missing}")
    case = {"generator": "scripts/step_case.py", "run": args.run, **{key: record[key] for key in KEYS}}
    with open(args.output, "w") as handle:
        json.dump(case, handle, indent=1)
        handle.write("\n")


if __name__ == "__main__":
    main()
