# ============================================================================
# post.py  --  figures from the testbenches' waveform files
# ============================================================================
"""Run as: python3 -m witsense.post BENCH, after a deck has written its files in $SIGNOFF_DIR."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import measure, trim


def _folder():
    value = os.environ.get("SIGNOFF_DIR", "").strip()
    if not value:
        raise ValueError("SIGNOFF_DIR is not set")
    return Path(value)


# ---------------------------------------------------------------- function
def function(folder):
    time, output = measure.read_wrdata(folder / "wave.txt", 1)
    return {"sensitivity": trim.Stimulus().sensitivity(time * 1e9, output * 1e3)}


BENCHES = {
    "function": function,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m witsense.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", help="run folder, default $SIGNOFF_DIR")
    options = parser.parse_args(argv)
    try:
        folder = Path(options.folder) if options.folder else _folder()
        figures = BENCHES[options.bench](folder)
    except (ValueError, OSError) as error:
        print(f"post {options.bench} failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
