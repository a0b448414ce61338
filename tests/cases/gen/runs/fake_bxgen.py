#!/usr/bin/env python3
"""A stand-in for bxgen: the case file given as --cell holds its exit code, its stderr and the
reports it writes (an object as JSON, a string as it stands)."""
import json
import pathlib
import sys


def main(argv):
    opts, i = {}, 0
    while i < len(argv):
        if argv[i] == "--place-only":
            opts[argv[i]] = True
            i += 1
        else:
            opts[argv[i]] = argv[i + 1]
            i += 2
    case = json.loads(pathlib.Path(opts["--cell"]).read_text())
    if case["exit"] == 0:
        for flag in ("--gds", "--lef"):
            if flag in opts:
                pathlib.Path(opts[flag]).write_text("")
    for key, flag in (("report", "--report"), ("failure_report", "--failure-report")):
        if key in case and flag in opts:
            body = case[key]
            pathlib.Path(opts[flag]).write_text(body if isinstance(body, str) else json.dumps(body))
    if "stderr" in case:
        print(case["stderr"], file=sys.stderr)
    return case["exit"]


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
