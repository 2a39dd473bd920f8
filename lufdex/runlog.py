import os
import re
import sys
from pathlib import Path

# ngspice prints these and still exits 0. A measure that finds nothing prints both an error line
# and a 'failed!' line, and its name keeps whatever value it held before.
_PROBLEM = re.compile(
    r"^\s*(error|fatal)\b|\berror:|failed!|timestep too small|simulation\(s\) aborted|"
    r"interrupted due to error|RHS .* invalid|no such (vector|variable|device|command)|"
    r"is not available or has zero length|unable to open|could not find|unknown subckt|"
    r"too (few|many) parameters",
    re.IGNORECASE,
)


class LogError(RuntimeError):
    pass


def problems(text: str) -> list:
    return [line.strip() for line in text.splitlines() if _PROBLEM.search(line)]


def check(path: Path) -> None:
    """Raise LogError unless the ngspice log at path exists, holds text and reports no problem."""
    path = Path(path)
    if not path.is_file():
        raise LogError(f"{path}: no such log")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise LogError(f"{path}: empty log")
    found = problems(text)
    if found:
        more = f" and {len(found) - 3} more" if len(found) > 3 else ""
        raise LogError(f"{path}: {'; '.join(found[:3])}{more}")


def main(arguments: list) -> int:
    if arguments:
        path = Path(arguments[0])
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("error: give a log, or run this as a bench's post in signoff", file=sys.stderr)
        return 2
    try:
        check(path)
    except LogError as error:
        print(f"failed run: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
