import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import channel, frame, metrics, power, reference, trim
from .timing import Length

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"

# STEP CONTROL AND TOLERANCES
# Each channel bench's trim run and main run take the loosest settings tried whose figures
# stayed within 10 uV input-referred (shorted bins) or 0.1 dB and 0.1 % (frame, carrier gain)
# of the same run at xtrtol 1 at every locked corner where the bench has a row
# (doc/design_notes.rst, step control). The 8-point frame's SNDR is judged against xtrtol 1 at
# reltol 1e-4, because the run at reltol 1e-3 was itself 0.22 dB from it at fast_hot. xtrtol 3
# was compared at 8 points only, and the model keeps the settings its row was checked with.
TRIM = channel.Solver(2, channel.LOOSE)
TRIM8 = channel.Solver(3, channel.LOOSE)
SOLVERS = {
    "frame8": (TRIM8, channel.Solver(2)),
    "frame16": (TRIM, channel.Solver(5, channel.LOOSE)),
    "offset": (TRIM8, TRIM8),
    "offset16": (TRIM, TRIM),
}


def _environment():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SystemExit(f"error: {missing} is not set; run this through signoff") from None
    return header, netlist, folder


def _figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def _trim_figures(result: trim.TrimResult):
    _figure("trim_code_i", result.code_i)
    _figure("trim_code_q", result.code_q)
    for code, value in sorted(result.bins.items()):
        _figure(f"trim_bin{code}_i_mv", 1e3 * value.real)
        _figure(f"trim_bin{code}_q_mv", 1e3 * value.imag)


def frame_bench(points: int, solvers: tuple, peak_v: float | None = None):
    header, netlist, folder = _environment()
    length = Length(points)
    case = frame.read(CASES / f"frame{points}.pwl")

    # SCALED FRAME
    # The reference bins are taken from the scaled frame, so the SNDR still compares like with like.
    if peak_v is not None:
        case = frame.scaled(case, peak_v)
        frame.write(case, folder / f"frame{points}_scaled.pwl",
                    f"python3 -m lufdex.bench frame{points} --peak {peak_v:g}")
        _figure("input_peak_v", frame.peak(case))

    trim_solver, run_solver = solvers
    result = trim.run_trim(length, header, netlist, folder, solver=trim_solver)
    _trim_figures(result)

    conditions = channel.Conditions(header)
    run = channel.Run(length, trim_i=result.code_i, trim_q=result.code_q, frame=case, symbols=case.symbols)
    waves = channel.simulate(run, conditions, netlist, folder, f"frame{points}", run_solver)
    measured, _ = channel.read_bins(waves, length, case.symbols, conditions.supply())
    ideal = reference.bins(case.times, case.volts, length, 1, case.symbols)
    sndr, evm, gain = metrics.sndr_evm(ideal, measured)

    start = np.searchsorted(waves["time"], run.p0_edge_s)
    swing_i = waves["v(outip)"][start:] - waves["v(outin)"][start:]
    swing_q = waves["v(outqp)"][start:] - waves["v(outqn)"][start:]
    _figure("sndr_db", sndr)
    if points == 8:
        _figure("evm_pct", evm)
    _figure("peak_swing_v", max(np.max(np.abs(swing_i)), np.max(np.abs(swing_q))))
    _figure("gain_per_us", abs(gain) * 1e-6)


def _offset_mv(value: complex, gain: float, length: Length) -> float:
    return 1e3 * metrics.worst_magnitude([metrics.input_offset_v(value.real, gain, length.useful_s),
                                          metrics.input_offset_v(value.imag, gain, length.useful_s)])


def offset_bench(points: int, solvers: tuple):
    header, netlist, folder = _environment()
    length = Length(points)
    trim_solver, run_solver = solvers
    result = trim.run_trim(length, header, netlist, folder, solver=trim_solver)

    # BIN AT THE CORNER
    # At 8 points: shorted, one bin-1 carrier for the gain, shorted again, and shorted at bin 2
    # with the bin-1 code. Symbol 0 is the first after the reset cycles, and symbol 2 shows
    # whether it had settled. At 16 points: shorted, then the carrier.
    if points == 8:
        bins, carrier = (1, 1, 1, 2), 1
    else:
        bins, carrier = (1, 1), 1
    test_frame = frame.carrier_at(points, len(bins), carrier)
    conditions = channel.Conditions(header)
    run = channel.Run(length, k=bins, trim_i=result.code_i, trim_q=result.code_q, frame=test_frame,
                      symbols=len(bins))
    waves = channel.simulate(run, conditions, netlist, folder, "offset_corner", run_solver)
    values, _ = channel.read_bins(waves, length, len(bins), conditions.supply())
    for symbol, value in enumerate(values):
        _figure(f"bin{symbol}_i_mv", 1e3 * value.real)
        _figure(f"bin{symbol}_q_mv", 1e3 * value.imag)
    gain = trim.carrier_gain(values, test_frame, 0, carrier)

    # The untrimmed bin comes from the trim run at 27 C and 1.2 V, and is referred to the input
    # through the gain at the corner.
    _trim_figures(result)
    _figure("untrimmed_mv", _offset_mv(trim.mid_scale_bin(result.bins), gain, length))
    if points == 8:
        _figure("trimmed_mv", max(_offset_mv(values[0], gain, length), _offset_mv(values[2], gain, length)))
        _figure("settle_mv", _offset_mv(values[0] - values[2], gain, length))
        _figure("trimmed_bin2_mv", _offset_mv(values[3], gain, length))
    else:
        _figure("trimmed_mv", _offset_mv(values[0], gain, length))
    _figure("gain_per_us", gain * 1e-6)


def power_bench():
    header, netlist, folder = _environment()
    p8, shares8 = power.run_length(header, netlist, folder, 0)
    _figure("p8_mw", p8)
    p16, shares16 = power.run_length(header, netlist, folder, 1)
    _figure("p16_mw", p16)
    _figure("ratio_16_8", p16 / p8)
    for points, shares in ((8, shares8), (16, shares16)):
        for group, value in shares.items():
            _figure(f"p{points}_{group}_mw", value)


def main(argv=None, solvers=None):
    parser = argparse.ArgumentParser(prog="python3 -m lufdex.bench")
    parser.add_argument("bench", choices=["frame8", "frame16", "offset", "offset16", "power"])
    parser.add_argument("--peak", type=float, help="scale the frame to this differential peak in volts")
    args = parser.parse_args(argv)
    if args.peak is not None and not args.bench.startswith("frame"):
        parser.error("--peak applies to the frame benches only")
    pair = (solvers or SOLVERS)[args.bench] if args.bench != "power" else None
    try:
        if args.bench == "offset":
            offset_bench(8, pair)
        elif args.bench == "offset16":
            offset_bench(16, pair)
        elif args.bench == "power":
            power_bench()
        else:
            frame_bench(int(args.bench[5:]), pair, args.peak)
    except (channel.SimulationError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
