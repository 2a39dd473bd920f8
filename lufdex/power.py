import os
import re
import subprocess
import sys
from pathlib import Path

from .channel import CORE, ROOT, SimulationError, kit_cells

DECK = ROOT / "benches" / "power.sp"
GATES = ROOT / "build" / "seq" / "lufdex_seq_gates.spice"
OPTIONS_LINE = ".option reltol=1e-4 gmin=1e-10 klu"

_FATAL = re.compile(
    r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|interrupted due to error|"
    r"unable to open|no such file|could not find|unknown subckt|too (few|many) parameters",
    re.IGNORECASE,
)

# SOLVER LADDER
# The gate-level sequencer stops gear at reltol 1e-3, and the trapezoidal rule, on 'timestep too
# small' inside its cells at a rising clk edge, where many flops switch at once. reltol 1e-4
# with gmin raised to 1e-10 (under 0.1 nA a junction) passed on one circuit and stopped on the
# next one. A stalled length is run again with 1 aF on every node (cshunt), then with 1 Tohm
# on every node as well (rshunt, about 1 nA over the thousand nodes).
SOLVER_OPTIONS = ("reltol=1e-4 gmin=1e-10 klu", "reltol=1e-4 gmin=1e-10 cshunt=1e-18 klu",
                  "reltol=1e-4 gmin=1e-10 cshunt=1e-18 rshunt=1e12 klu")


def deck(header: str, netlist: Path, length: int, options: str) -> str:
    text = DECK.read_text()
    for old, new in ((OPTIONS_LINE, f".option {options}"), ("set len = 0", f"set len = {length}"),
                     (".include ../build/seq/lufdex_seq_gates.spice", f".include {GATES}"),
                     (".include ../spice/lufdex_core.spice", f".include {CORE}")):
        if old not in text:
            raise SimulationError(f"{DECK.name}: no line '{old}' to replace")
        text = text.replace(old, new)
    title, body = text.split("\n", 1)
    # The sequencer's gates need kit cells that the blocks do not use, so the kit's library
    # follows the netlist, whose copies of the shared cells come first.
    return "\n".join([title, header, f".include {netlist}", f".include {kit_cells()}", body])


def run_length(header: str, netlist: Path, folder: Path, length: int) -> float:
    """Supply power in mW over one running symbol; 0 is 8 points and 1 is 16 points."""
    name = f"power{8 * (1 + length)}"
    for attempt, options in enumerate(SOLVER_OPTIONS):
        deck_path = folder / f"{name}.sp"
        deck_path.write_text(deck(header, netlist, length, options))
        log_path = folder / f"{name}.log"
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, env=os.environ.copy())
        log_text = log_path.read_text(errors="replace")
        problems = [line for line in log_text.splitlines() if _FATAL.search(line)]
        found = re.findall(r"^p_mw = (\S+)", log_text, re.MULTILINE)
        if result.returncode == 0 and not problems and len(found) == 1:
            return float(found[0])
        stalled = any("timestep too small" in line.lower() for line in problems)
        if stalled and attempt + 1 < len(SOLVER_OPTIONS):
            log_path.rename(folder / f"{name}_attempt{attempt + 1}.log")
            print(f"note: {name} stalled with {options}, run again with {SOLVER_OPTIONS[attempt + 1]}",
                  file=sys.stderr)
            continue
        raise SimulationError(f"{name}: ngspice failed ({result.returncode}): "
                              f"{'; '.join(problems[:3]) or f'{len(found)} p_mw lines'}")
    raise SimulationError(f"{name}: no run completed")
