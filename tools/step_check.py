import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lufdex import bench  # noqa: E402
from lufdex.channel import LOOSE, Solver  # noqa: E402


class Tight(Solver):
    """The reference step control at reltol 1e-4, to show how far the reference itself is converged."""

    def ladder(self):
        return [("reltol=1e-4 klu", 1)]

    def __str__(self):
        return "xtrtol 1, reltol 1e-4"


def main(argv):
    if len(argv) not in (2, 3) or (len(argv) == 3 and argv[2] not in ("loose", "tight")):
        raise SystemExit("usage: python3 tools/step_check.py BENCH XTRTOL [loose | tight]")
    name, xtrtol = argv[0], int(argv[1])
    if len(argv) == 3 and argv[2] == "tight":
        solver = Tight()
    else:
        solver = Solver(xtrtol, LOOSE if len(argv) == 3 else "")
    print(f"note: {name} with {solver}", file=sys.stderr)
    return bench.main([name], {name: (solver, solver)})


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
