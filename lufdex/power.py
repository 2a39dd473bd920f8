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
# Every run takes gmin raised to 1e-10 (under 0.1 nA a junction) and 1 aF on every node
# (cshunt). Without cshunt both lengths stopped at the clock buffer's inner node once the
# ammeters of the supply split were in, and cshunt moved the power by under 0.003 %. With the
# clock buffer's 0.2 ns input edges both lengths run through at reltol 1e-3, within 0.13 % of
# reltol 1e-4 in half the time. A length that stalls is run again at reltol 1e-4, which the
# gate-level sequencer needed at 1 ns input edges, and then with 1 Tohm on every node as well
# (rshunt, about 1 nA over the thousand nodes).
SOLVER_OPTIONS = ("reltol=1e-3 gmin=1e-10 cshunt=1e-18 klu",
                  "reltol=1e-4 gmin=1e-10 cshunt=1e-18 klu",
                  "reltol=1e-4 gmin=1e-10 cshunt=1e-18 rshunt=1e12 klu")


# SUPPLY SPLIT
# Each block of the core draws from vdd through an ammeter of its own, in a copy of lufdex_core
# whose blocks take their supply from extra pins. The sequencer's share is what remains of the
# supply, because an ammeter in its supply stopped the run at 0.145 us on 'timestep too small'
# under every option of the ladder.
GROUPS = {"xbias": "bias", "xcoeff": "coeff", "xmult_i": "mult", "xmult_q": "mult",
          "xinteg_i": "integ", "xinteg_q": "integ"}
SPLIT = ("bias", "coeff", "mult", "integ")


def split_core(text: str) -> str:
    lines, joined = [], []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    inside, found = False, set()
    for line in joined:
        words = line.split()
        if words[:2] == [".subckt", "lufdex_core"]:
            if words[-2:] != ["vdd", "vss"]:
                raise SimulationError("lufdex_core does not end its pins with vdd vss")
            line = " ".join(["lufdex_core_split" if word == "lufdex_core" else word for word in words]
                            + [f"vdd_{group}" for group in SPLIT])
            inside = True
        elif words and words[0] == ".ends" and inside:
            line = ".ends lufdex_core_split"
            inside = False
        elif inside and words and words[0].lower() in GROUPS:
            if words[-3:-1] != ["vdd", "vss"]:
                raise SimulationError(f"{words[0]} does not take vdd vss as its last pins")
            words[-3] = f"vdd_{GROUPS[words[0].lower()]}"
            found.add(words[0].lower())
            line = " ".join(words)
        lines.append(line)
    if found != set(GROUPS):
        raise SimulationError(f"lufdex_core lacks {', '.join(sorted(set(GROUPS) - found))}")
    return "\n".join(lines) + "\n"


def deck(header: str, netlist: Path, length: int, options: str, core: Path) -> str:
    text = DECK.read_text()
    ammeters = "\n".join(f"vm_{group} vdd vdd_{group} 0" for group in SPLIT)
    for old, new in ((OPTIONS_LINE, f".option {options}"), ("set len = 0", f"set len = {length}"),
                     (".include ../build/seq/lufdex_seq_gates.spice", f".include {GATES}"),
                     (".include ../spice/lufdex_core.spice", f".include {core}\n{ammeters}"),
                     ("outip outin outqp outqn vdd 0 lufdex_core",
                      "outip outin outqp outqn vdd 0 " + " ".join(f"vdd_{group}" for group in SPLIT)
                      + " lufdex_core_split")):
        if old not in text:
            raise SimulationError(f"{DECK.name}: no line '{old}' to replace")
        text = text.replace(old, new)
    title, body = text.split("\n", 1)
    # The sequencer's gates need kit cells that the blocks do not use, so the kit's library
    # follows the netlist, whose copies of the shared cells come first.
    return "\n".join([title, header, f".include {netlist}", f".include {kit_cells()}", body])


def run_length(header: str, netlist: Path, folder: Path, length: int) -> tuple:
    """Supply power in mW over one running symbol, and each block's share; 0 is 8 points and 1 is 16."""
    name = f"power{8 * (1 + length)}"
    core = folder / "lufdex_core_split.spice"
    core.write_text(split_core(CORE.read_text()).replace(".include lufdex_", f".include {CORE.parent}/lufdex_"))
    for attempt, options in enumerate(SOLVER_OPTIONS):
        deck_path = folder / f"{name}.sp"
        deck_path.write_text(deck(header, netlist, length, options, core))
        log_path = folder / f"{name}.log"
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, env=os.environ.copy())
        log_text = log_path.read_text(errors="replace")
        problems = [line for line in log_text.splitlines() if _FATAL.search(line)]
        found = re.findall(r"^p_mw = (\S+)", log_text, re.MULTILINE)
        shares = {group: re.findall(rf"^p_{group}_mw = (\S+)", log_text, re.MULTILINE) for group in SPLIT}
        if result.returncode == 0 and not problems and len(found) == 1 and all(len(v) == 1 for v in shares.values()):
            total = float(found[0])
            split = {group: float(value[0]) for group, value in shares.items()}
            split["seq"] = total - sum(split.values())
            return total, split
        stalled = any("timestep too small" in line.lower() for line in problems)
        if stalled and attempt + 1 < len(SOLVER_OPTIONS):
            log_path.rename(folder / f"{name}_attempt{attempt + 1}.log")
            print(f"note: {name} stalled with {options}, run again with {SOLVER_OPTIONS[attempt + 1]}",
                  file=sys.stderr)
            continue
        raise SimulationError(f"{name}: ngspice failed ({result.returncode}): "
                              f"{'; '.join(problems[:3]) or f'{len(found)} p_mw lines, or a share missing'}")
    raise SimulationError(f"{name}: no run completed")
