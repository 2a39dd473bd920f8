import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "lufdex_seq.sv"
MODEL = ROOT / "model" / "lufdex_model.sv"
BENCHES = ROOT / "tests" / "logic"

# Icarus reports a construct it skips as 'sorry' and may still exit 0.
_SKIPPED = re.compile(r"\bsorry\b", re.IGNORECASE)


class LogicError(RuntimeError):
    pass


def _run(command: list, log: Path) -> str:
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"{command[0]}: {error}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout + result.stderr


def simulate(name: str, top: str, sources: list, folder: Path) -> str:
    """Compile sources with Icarus in folder and return what the simulation printed."""
    for source in sources:
        if not Path(source).is_file():
            raise LogicError(f"{source}: no such file")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    compiled = _run(["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(s) for s in sources],
                    folder / f"{name}_compile.log")
    if _SKIPPED.search(compiled):
        raise LogicError(f"Icarus skipped part of {name}, see {folder / f'{name}_compile.log'}")
    return _run(["vvp", "-n", str(image)], folder / f"{name}.log")


def figure(text: str, name: str) -> int:
    found = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise LogicError(f"expected one line '{name} = N', found {len(found)}")
    return int(found[0])


def bench_failures(folder: Path, rtl: Path = RTL, model: Path = MODEL) -> int:
    text = simulate("lufdex_tb", "lufdex_tb", [rtl, model, BENCHES / "lufdex_tb.sv"], folder)
    return figure(text, "failures")


def unknown_outputs(folder: Path, rtl: Path = RTL) -> int:
    text = simulate("lufdex_seq_reset_tb", "lufdex_seq_reset_tb",
                    [rtl, BENCHES / "lufdex_seq_reset_tb.sv"], folder)
    return figure(text, "unknown_outputs")


def main(arguments: list) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m lufdex.logic")
    parser.add_argument("folder", nargs="?", type=Path, help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--model", type=Path, default=MODEL)
    options = parser.parse_args(arguments)

    folder = options.folder
    if folder is None:
        if "SIGNOFF_DIR" not in os.environ:
            print("error: give a run folder, or run this as a bench in signoff", file=sys.stderr)
            return 2
        folder = Path(os.environ["SIGNOFF_DIR"])

    # Both runs go ahead when one fails, so that the other's figure is still printed.
    status = 0
    runs = [("failures", lambda: bench_failures(folder, options.rtl.resolve(), options.model.resolve())),
            ("unknown_outputs", lambda: unknown_outputs(folder, options.rtl.resolve()))]
    for name, run in runs:
        try:
            value = run()
        except LogicError as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{name} = {value}", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
