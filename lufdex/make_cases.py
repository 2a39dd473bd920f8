import sys
from pathlib import Path

from . import frame

SEEDS = {8: 8001, 16: 16001}


def main(folder="tests/cases"):
    for points, seed in SEEDS.items():
        path = Path(folder) / f"frame{points}.pwl"
        frame.write(frame.build(points, seed), path, "python3 -m lufdex.make_cases")
        print(path)


if __name__ == "__main__":
    main(*sys.argv[1:])
