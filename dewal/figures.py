import argparse
import math
import os
import sys
from pathlib import Path


def run_folder(program, description, argv=None):
    """The folder given on the command line, else $SIGNOFF_DIR."""
    parser = argparse.ArgumentParser(prog=f"python3 -m dewal.{program}", description=description)
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("SIGNOFF_DIR is not set and no folder was given")
    folder = Path(folder)
    if not folder.is_dir():
        parser.error(f"{folder}: no such folder")
    return folder


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"figure {name} is {value}, not a finite number")
        lines.append(f"{name} = {value:.6g}")
    return "\n".join(lines)


def main(program, description, measure, argv=None):
    folder = run_folder(program, description, argv)
    try:
        text = format_figures(measure(folder))
    except ValueError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0
