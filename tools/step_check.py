import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lufdex import bench  # noqa: E402
from lufdex.channel import Solver  # noqa: E402

# Measured in the profile of a trim run: 26 to 35 % less time, bins within 6 uV input-referred.
LOOSE = "chgtol=3e-14 abstol=1e-10 vntol=1e-5"


def main(argv):
    if len(argv) not in (2, 3) or (len(argv) == 3 and argv[2] != "loose"):
        raise SystemExit("usage: python3 tools/step_check.py BENCH XTRTOL [loose]")
    name, xtrtol = argv[0], int(argv[1])
    solver = Solver(xtrtol, LOOSE if len(argv) == 3 else "")
    print(f"note: {name} with {solver}", file=sys.stderr)
    return bench.main([name], {name: (solver, solver)})


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
