import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .frame import Frame
from .timing import EDGE_S, READ_SHARE, Length

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "spice" / "lufdex_core.spice"
SEQUENCER = ROOT / "build" / "seq" / "lufdex_seq.vvp"

POWER_UP_S = 0.3e-6
CLOCK_DELAY_S = POWER_UP_S + 10e-9  # the clock starts once the supply is up
INPUT_CM_V = 0.65
SOURCE_OHM = 1e3
LOAD_F = 0.5e-12
BRIDGE_EDGE_S = 100e-12
CLOCK_TO_OUTPUT_S = 200e-12
RESET_CYCLES = 16
MAX_STEP_S = 5e-9

_FATAL = re.compile(
    r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|interrupted due to error|"
    r"unable to open|no such file|could not find|unknown subckt|too (few|many) parameters",
    re.IGNORECASE,
)


# The channel runs take gear at reltol 1e-3 with KLU, not the project's reltol 1e-4. KLU keeps
# the coupling capacitors of the drawn cell from making the factorisation most of the run. The
# trapezoidal rule took 40 % less time, but stopped on 'timestep too small' in about one run in
# fifteen, at inp or a bias node, late in the run (doc/design_notes.rst). A run that stops on
# 'timestep too small' or 'time reversal' is run again with 1 aF on every node (cshunt), then
# at reltol 1e-4, then with gmin raised to 1e-10 (under 0.1 nA a junction, 16 uV of bin). The
# reruns take the reference step control and tolerances.
SOLVER_OPTIONS = ("reltol=1e-3 klu", "reltol=1e-3 cshunt=1e-18 klu", "reltol=1e-4 klu",
                  "reltol=1e-4 gmin=1e-10 klu")


@dataclass(frozen=True)
class Solver:
    """Step control and tolerances of a channel run's first attempt.

    ngspice lowers trtol to 1 in a deck with XSPICE devices and ignores .option trtol, so the
    truncation-error factor is set through xtrtol in the control block.
    """

    xtrtol: int = 1
    tolerances: str = ""

    def ladder(self):
        first = f"{SOLVER_OPTIONS[0].replace(' klu', '')} {self.tolerances} klu".replace("  ", " ")
        return [(first, self.xtrtol)] + [(options, 1) for options in SOLVER_OPTIONS[1:]]

    def __str__(self):
        return f"xtrtol {self.xtrtol}" + (f", {self.tolerances}" if self.tolerances else "")


REFERENCE = Solver()

# Charge, current and voltage tolerances that cut a trim run's time by a quarter and moved its
# bins by under 6 uV input-referred (doc/design_notes.rst, step control).
LOOSE = "chgtol=3e-14 abstol=1e-10 vntol=1e-5"


class SimulationError(RuntimeError):
    pass


@dataclass
class Conditions:
    """The corner's header, optionally with temperature and supply replaced (trim runs)."""

    header: str
    temp: float | None = None
    vdd: float | None = None

    def text(self) -> str:
        lines = self.header.splitlines()
        found = {"temp": False, "vdd": False}
        for index, line in enumerate(lines):
            if line.lower().startswith(".temp"):
                found["temp"] = True
                if self.temp is not None:
                    lines[index] = f".temp {self.temp:g}"
            elif re.match(r"\.param\s+vdd\s*=", line, re.IGNORECASE):
                found["vdd"] = True
                if self.vdd is not None:
                    lines[index] = f".param vdd={self.vdd:g}"
        missing = [name for name, seen in found.items() if not seen]
        if missing:
            raise SimulationError(f"the header sets no {', '.join(missing)}")
        return "\n".join(lines) + "\n"

    def supply(self) -> float:
        if self.vdd is not None:
            return self.vdd
        match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", self.header, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise SimulationError("the header sets no vdd")
        return float(match.group(1))


@dataclass
class Run:
    """One channel run. A trim code or a bin is one value, or one value a symbol, loaded during P1."""

    length: Length
    k: int | tuple = 1
    trim_i: int | tuple = 16
    trim_q: int | tuple = 16
    frame: Frame | None = None          # None shorts the input
    symbols: int = 2
    reset_cycles: int = RESET_CYCLES
    extra_save: list = field(default_factory=list)

    @property
    def p0_edge_s(self) -> float:
        """First rising clk edge after reset_cycles full cycles of rst_n low with the supply up."""
        return CLOCK_DELAY_S + EDGE_S / 2 + self.reset_cycles * self.length.piece_s

    @property
    def stop_s(self) -> float:
        return self.p0_edge_s + self.symbols * self.length.symbol_s + 0.5 * self.length.piece_s

    def codes(self, side: str) -> tuple:
        value = self.trim_i if side == "i" else self.trim_q
        return _per_symbol(value, self.symbols, "trim code")

    def bins(self) -> tuple:
        return _per_symbol(self.k, self.symbols, "bin")

    def code_change_s(self, symbol: int) -> float:
        """Codes for a symbol are loaded at the start of its P1, while the integrators reset."""
        return self.p0_edge_s + symbol * self.length.symbol_s + self.length.piece_s


def kit_cells() -> Path:
    try:
        root = Path(os.environ["PDK_ROOT"])
    except KeyError:
        raise SimulationError("PDK_ROOT is not set") from None
    path = root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.exists():
        raise SimulationError(f"{path}: no such file")
    return path


def clock_driver(source: str) -> list:
    """clk from a kit buffer on a supply of its own, its input fed by the given source."""
    return ["* The clock tree's last buffer drives clk, from the chip's digital supply, so its",
            "* current stays out of the channel's supply.",
            "vclkdd clkdd 0 {vdd}",
            f"vclk clk_in 0 {source}",
            "xclkbuf clk clk_in clkdd 0 sg13g2_buf_4"]


def _per_symbol(value, symbols: int, what: str) -> tuple:
    values = (value,) * symbols if isinstance(value, int) else tuple(value)
    if len(values) != symbols:
        raise ValueError(f"one {what} per symbol is needed")
    return values


def _bits(code: int, width: int):
    if not 0 <= code < 2**width:
        raise ValueError(f"code {code} does not fit {width} bits")
    return [(code >> bit) & 1 for bit in range(width)]


def _pwl(name, plus, minus, times, volts, offset):
    # The frame is a behavioural source, because every corner of a pwl voltage source is a
    # breakpoint that restarts the time step, and the frame has one every 5 ns. Its pwl function
    # extends the end segments linearly, so both ends are held flat.
    times = np.concatenate(([0.0], times + offset, [times[-1] + offset + 1.0]))
    volts = np.concatenate(([volts[0]], volts, [volts[-1]]))
    offset = 0.0
    positive = ",\n+ ".join(f"{t:.6e}, {INPUT_CM_V + v / 2:.6e}" for t, v in zip(times + offset, volts))
    negative = ",\n+ ".join(f"{t:.6e}, {INPUT_CM_V - v / 2:.6e}" for t, v in zip(times + offset, volts))
    return (f"b{name}p {plus} 0 v = pwl(time,\n+ {positive})\n"
            f"b{name}n {minus} 0 v = pwl(time,\n+ {negative})\n")


def sequencer_vectors(run: Run) -> str:
    """clk, rst_n, len16 and bin as digital vectors, clk switching where each analog clock edge starts."""
    piece = run.length.piece_s
    release = run.p0_edge_s - piece / 4  # mid clock-low, clear of both edges
    bins = run.bins()

    def static(k):
        return f"{'1s' if run.length.len16 else '0s'} " + " ".join(
            "1s" if bit else "0s" for bit in reversed(_bits(k, 4)))

    # A new bin is applied a quarter into P1, between the clock edges, while the integrators
    # reset; the phase restarts at the first useful piece.
    events = [(release, "rst", 1)]
    for symbol in range(1, run.symbols):
        if bins[symbol] != bins[symbol - 1]:
            events.append((run.code_change_s(symbol) + piece / 4, "bin", bins[symbol]))
    edge, level = CLOCK_DELAY_S, 1
    while edge < run.stop_s + piece:
        events.append((edge, "clk", level))
        edge += piece / 2
        level ^= 1
    lines = ["* time clk rst_n len16 bin3 bin2 bin1 bin0", f"0 0s 0s {static(bins[0])}"]
    clock = reset = 0
    k = bins[0]
    for time, kind, value in sorted(events):
        if kind == "clk":
            clock = value
        elif kind == "rst":
            reset = value
        else:
            k = value
        lines.append(f"{time:.6e} {clock}s {reset}s {static(k)}")
    return "\n".join(lines) + "\n"


def deck(run: Run, conditions: Conditions, netlist: Path, output: Path, options: str = SOLVER_OPTIONS[0],
         xtrtol: int = 1) -> str:
    length = run.length
    vdd = conditions.supply()
    piece = length.piece_s

    # The kit's library follows the netlist, whose copies of the shared cells come first, for
    # the clock buffer.
    text = ["* lufdex channel run", conditions.text(), f".option {options}",
            f".include {netlist}", f".include {CORE}", f".include {kit_cells()}", ""]
    text.append("* SUPPLY AND CONTROLS")
    text.append("* Every run starts from power-up, so the CMFB capacitors start discharged.")
    text.append(f"vdd vdd 0 pwl(0 0 {POWER_UP_S:.4e} {{vdd}})")
    text.extend(clock_driver(f"pulse(0 {{vdd}} {CLOCK_DELAY_S:.4e} {EDGE_S:.1e} {EDGE_S:.1e} "
                             f"{piece / 2 - EDGE_S:.4e} {piece:.4e})"))
    text.append(f"vlen len16 0 {vdd * length.len16:g}")
    for side in ("i", "q"):
        codes = run.codes(side)
        for bit in range(5):
            levels = [_bits(code, 5)[bit] for code in codes]
            points = [f"0 {vdd * levels[0]:g}"]
            for symbol in range(1, run.symbols):
                if levels[symbol] != levels[symbol - 1]:
                    change = run.code_change_s(symbol)
                    points.append(f"{change:.4e} {vdd * levels[symbol - 1]:g} "
                                  f"{change + BRIDGE_EDGE_S:.4e} {vdd * levels[symbol]:g}")
            text.append(f"vtrim_{side}{bit} trim_{side}{bit} 0 pwl({' '.join(points)})")

    text.append("")
    text.append("* INPUT THROUGH 1 KOHM A SIDE")
    if run.frame is None:
        text.append(f"vsrc src 0 {INPUT_CM_V}")
        text.append(f"rinp src inp {SOURCE_OHM:g}")
        text.append(f"rinn src inn {SOURCE_OHM:g}")
    else:
        if run.frame.points != length.points:
            raise ValueError("frame length differs from the run's")
        text.append(_pwl("in", "srcp", "srcn", run.frame.times, run.frame.volts, run.p0_edge_s))
        text.append(f"rinp srcp inp {SOURCE_OHM:g}")
        text.append(f"rinn srcn inn {SOURCE_OHM:g}")

    text.append("")
    text.append("* SEQUENCER")
    # The RTL takes its inputs as scheduled digital events, and Icarus cannot run backwards when
    # ngspice rejects a time step that ended on one of them. Inputs bridged from the analog clock
    # reach it at solver-dependent times, and events at the clock's mid-edge, where most steps
    # are rejected, still stopped one slow_cold run in four with 'time reversal'. The clock
    # events therefore fall where each analog edge starts, after the quiet half period, and the
    # outputs are delayed by half the edge more, so they still switch 200 ps after its 50 % point.
    vectors = output.with_name(output.stem + "_inputs.txt")
    vectors.write_text(sequencer_vectors(run))
    text.append("adig [d_clk d_rstn d_len d_b3 d_b2 d_b1 d_b0] inputs")
    text.append(f'.model inputs d_source(input_file="{vectors}")')
    outputs = ([f"sel_i{b}" for b in range(4, -1, -1)] + ["neg_i"]
               + [f"sel_q{b}" for b in range(4, -1, -1)] + ["neg_q", "chop", "rst_int", "valid"])
    digital = " ".join(f"d_{name}" for name in outputs)
    text.append(f"aseq [d_clk d_rstn d_len d_b3 d_b2 d_b1 d_b0] [{digital}] null sequencer")
    text.append(f'.model sequencer d_cosim simulation="ivlng" sim_args=["{SEQUENCER}"] '
                f'delay={EDGE_S / 2 + CLOCK_TO_OUTPUT_S:.1e}')
    text.append(f"adac [{digital}] [{' '.join(outputs)}] bridge_out")
    text.append(f".model bridge_out dac_bridge(out_low=0 out_high={vdd:g} "
                f"t_rise={BRIDGE_EDGE_S:.1e} t_fall={BRIDGE_EDGE_S:.1e})")

    text.append("")
    text.append("* CHANNEL AND LOADS")
    pins = ("inp inn clk len16 sel_i0 sel_i1 sel_i2 sel_i3 sel_i4 neg_i sel_q0 sel_q1 sel_q2 sel_q3 sel_q4 neg_q chop "
            "rst_int trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 "
            "outip outin outqp outqn vdd 0")
    text.append(f"xcore {pins} lufdex_core")
    for node in ("outip", "outin", "outqp", "outqn"):
        text.append(f"cload_{node} {node} 0 {LOAD_F:.1e}")

    saves = ["v(outip)", "v(outin)", "v(outqp)", "v(outqn)", "v(valid)"] + list(run.extra_save)
    text.append("")
    text.append(".control")
    text.append("set wr_singlescale")
    text.append("set wr_vecnames")
    text.append("save " + " ".join(saves))
    # The step may grow to 5 ns between clock edges; with the 1 ns that tstep gives by default, a
    # quarter of the points fell in the quiet halves of the pieces. On a shorted run and a
    # carrier symbol at tt the bins moved by under 0.1 % and the run took 8 % less time.
    if xtrtol != 1:
        text.append(f"set xtrtol={xtrtol}")
    text.append(f"tran 1n {run.stop_s:.4e} 0 {MAX_STEP_S:.0e}")
    text.append("rusage trantime tranpoints traniter")
    text.append(f"wrdata {output} " + " ".join(saves))
    text.append(".endc")
    text.append(".end")
    return "\n".join(text) + "\n"


def simulate(run: Run, conditions: Conditions, netlist: Path, folder: Path, name: str, solver: Solver = REFERENCE):
    """Run one deck and return its waveforms as a dict of arrays; raises on any failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{name}.txt"
    ladder = solver.ladder()
    for attempt, (options, xtrtol) in enumerate(ladder):
        if output.exists():
            output.unlink()
        deck_path = folder / f"{name}.sp"
        deck_path.write_text(deck(run, conditions, Path(netlist), output, options, xtrtol))
        log_path = folder / f"{name}.log"
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, env=os.environ.copy())
        log_text = log_path.read_text(errors="replace")
        problems = [line for line in log_text.splitlines() if _FATAL.search(line)]
        if result.returncode == 0 and not problems:
            return read_waveforms(output)
        stalled = any(re.search("timestep too small|time reversal", line, re.IGNORECASE) for line in problems)
        if stalled and attempt + 1 < len(ladder):
            log_path.rename(folder / f"{name}_attempt{attempt + 1}.log")
            print(f"note: {name} stalled with {options}, xtrtol {xtrtol}, run again with "
                  f"{ladder[attempt + 1][0]}, xtrtol 1", file=sys.stderr)
            continue
        raise SimulationError(f"{name}: ngspice failed ({result.returncode}): {'; '.join(problems[:3])}")
    raise SimulationError(f"{name}: no run completed")


def read_waveforms(path: Path) -> dict:
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path}: no output written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path}: output too short")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable row ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: non-finite values")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_bins(waves: dict, length: Length, expected: int, vdd: float):
    """I + jQ differential outputs a quarter into each valid pulse; exactly `expected` pulses."""
    for name in ("time", "v(valid)", "v(outip)", "v(outin)", "v(outqp)", "v(outqn)"):
        if name not in waves:
            raise SimulationError(f"waveform {name} missing")
    time = waves["time"]
    high = waves["v(valid)"] > vdd / 2
    rises = np.flatnonzero(~high[:-1] & high[1:]) + 1
    if len(rises) != expected:
        raise SimulationError(f"{len(rises)} valid pulses, {expected} expected")
    starts = time[rises]
    instants = starts + READ_SHARE * length.piece_s
    if instants[-1] > time[-1]:
        raise SimulationError("run ends before the last read")
    outi = waves["v(outip)"] - waves["v(outin)"]
    outq = waves["v(outqp)"] - waves["v(outqn)"]
    values = np.interp(instants, time, outi) + 1j * np.interp(instants, time, outq)
    return values, instants
