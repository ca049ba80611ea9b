#!/usr/bin/env python3
import os
import sys

import read_reports

CASES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def checks():
    return [
        ("flow reads both corners", read_reports.slacks(case("flow_timing_good.txt")) == (96.1906, 0.1554)),
        ("flow keeps negative slack", read_reports.slacks(case("flow_timing_negative.txt")) == (-0.042, -0.0135)),
        ("flow refuses one corner", read_reports.slacks(case("flow_timing_one_corner.txt")) is None),
        ("flow refuses unclocked registers", read_reports.slacks(case("flow_timing_unclocked.txt")) is None),
        ("flow refuses a garbled slack", read_reports.slacks(case("flow_timing_garbled.txt")) is None),
        ("flow counts a clean route",
         read_reports.violations(case("flow_drc_clean.rpt"), case("flow_route_clean.txt")) == 0),
        ("flow counts violations",
         read_reports.violations(case("flow_drc_three.rpt"), case("flow_route_three.txt")) == 3),
        ("flow refuses a cut report",
         read_reports.violations(case("flow_drc_cut.rpt"), case("flow_route_three.txt")) is None),
        ("flow refuses a garbled report",
         read_reports.violations(case("flow_drc_garbled.rpt"), case("flow_route_three.txt")) is None),
        ("flow refuses a log without a count",
         read_reports.violations(case("flow_drc_clean.rpt"), case("flow_timing_good.txt")) is None),
        ("flow refuses an empty report after violations",
         read_reports.violations(case("flow_drc_clean.rpt"), case("flow_route_three.txt")) is None),
    ]


def main():
    results = checks()
    for name, good in results:
        print(("PASS " if good else "FAIL ") + name)
    failed = sum(not good for _, good in results)
    print(f"{len(results) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
