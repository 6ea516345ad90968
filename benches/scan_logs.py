#!/usr/bin/env python3
"""Fails on simulator warnings that signoff lets pass in the logs of its output folders."""
import argparse
import pathlib
import re
import sys

PATTERN = re.compile(r"can't parse|singular matrix", re.IGNORECASE)


def scan(folder):
    """Returns the problems found under one output folder, as printable lines."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        return [f"{folder}: no such folder"]

    # Command benches keep the logs of their own decks beside their run.log (the model's blocks/*.log).
    logs = sorted(folder.rglob("*.log"))
    if not any(log.name == "run.log" for log in logs):
        return [f"{folder}: no run.log"]

    problems = []
    for log in logs:
        with log.open(errors="replace") as lines:
            for number, line in enumerate(lines, 1):
                if PATTERN.search(line):
                    problems.append(f"{log}:{number}: {line.strip()}")
    return problems


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="signoff output folders, such as build/signoff/NAME")
    options = parser.parse_args(arguments)

    problems = [problem for folder in options.folders for problem in scan(folder)]
    for problem in problems:
        print(problem)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
