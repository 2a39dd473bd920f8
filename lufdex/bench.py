"""Channel benches run by signoff: frame8, frame16 and offset. Figures print as `name = value`."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import channel, frame, metrics, reference, trim
from .timing import Length

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"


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


def frame_bench(points: int):
    header, netlist, folder = _environment()
    length = Length(points)
    case = frame.read(CASES / f"frame{points}.pwl")

    result = trim.run_trim(length, header, netlist, folder)
    _figure("trim_code_i", result.code_i)
    _figure("trim_code_q", result.code_q)

    conditions = channel.Conditions(header)
    run = channel.Run(length, trim_i=result.code_i, trim_q=result.code_q, frame=case, symbols=case.symbols)
    waves = channel.simulate(run, conditions, netlist, folder, f"frame{points}")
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


def offset_bench():
    header, netlist, folder = _environment()
    length = Length(8)

    result = trim.run_trim(length, header, netlist, folder, with_gain=True)
    untrimmed = trim.mid_scale_bin(result.bins)
    untrimmed_mv = 1e3 * metrics.worst_magnitude([
        metrics.input_offset_v(untrimmed.real, result.gain, length.useful_s),
        metrics.input_offset_v(untrimmed.imag, result.gain, length.useful_s)])

    # BIN AT THE CORNER
    # Symbol 0 is shorted and gives the offset; symbol 1 carries the carrier that refers it to the input.
    test_frame = frame.single_carrier(8, silent=1)
    conditions = channel.Conditions(header)
    run = channel.Run(length, trim_i=result.code_i, trim_q=result.code_q, frame=test_frame, symbols=2)
    waves = channel.simulate(run, conditions, netlist, folder, "offset_corner")
    bins, _ = channel.read_bins(waves, length, 2, conditions.supply())
    gain = trim.carrier_gain(bins, test_frame, 0, 1)
    trimmed_mv = 1e3 * metrics.worst_magnitude([
        metrics.input_offset_v(bins[0].real, gain, length.useful_s),
        metrics.input_offset_v(bins[0].imag, gain, length.useful_s)])

    # BIN 2 WITH THE BIN-1 CODE
    # The quad's offset depends on the coefficient magnitude, which at bin 2 moves in step
    # with the piece; chopping in mid-piece is what cancels it there.
    run = channel.Run(length, k=2, trim_i=result.code_i, trim_q=result.code_q, symbols=1)
    waves = channel.simulate(run, conditions, netlist, folder, "offset_bin2")
    bins2, _ = channel.read_bins(waves, length, 1, conditions.supply())
    bin2_mv = 1e3 * metrics.worst_magnitude([
        metrics.input_offset_v(bins2[0].real, gain, length.useful_s),
        metrics.input_offset_v(bins2[0].imag, gain, length.useful_s)])

    _figure("trim_code_i", result.code_i)
    _figure("trim_code_q", result.code_q)
    _figure("untrimmed_mv", untrimmed_mv)
    _figure("trimmed_mv", trimmed_mv)
    _figure("trimmed_bin2_mv", bin2_mv)
    _figure("gain_per_us", gain * 1e-6)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lufdex.bench")
    parser.add_argument("bench", choices=["frame8", "frame16", "offset"])
    args = parser.parse_args(argv)
    try:
        if args.bench == "offset":
            offset_bench()
        else:
            frame_bench(int(args.bench[5:]))
    except (channel.SimulationError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
