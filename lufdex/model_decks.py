from pathlib import Path

from .channel import ROOT

COEFF = ROOT / "spice" / "lufdex_coeff.spice"
MULT = ROOT / "spice" / "lufdex_mult.spice"

LENGTHS = (8, 16)
SELECTS = 5
INPUT_CM_V = 0.65

# Coefficient run: both generators settle, then hold every select with both signs for 100 ns.
SETTLE_NS = 500
STATE_NS = 100

# Path run: each coefficient generator drives a multiplier with 0.1 V at its input through the
# bin-1 cosine sequence, with chop switching in mid-piece as in a channel run, after settling
# at zero coefficient. Selects and chop switch with the bridges' 100 ps edges.
PATH_INPUT_V = 0.1
PATH_SETTLE_NS = 300
PATH_PIECES = 8
PIECE_NS = {8: 50, 16: 100}
EDGE_NS = 0.1

# Chain run: a multiplier at full scale drives its integrator with +0.1 V and then -0.1 V of
# input, 200 ns each after the reset.
CHAIN_RESET_NS = 300
CHAIN_PHASE_NS = 200

# Multiplier transfer grid, wider than the input's 0.3 V limit so that the model compresses
# where the transconductor runs out of tail current.
PRODUCT_START_V = -0.6
PRODUCT_STEP_V = 0.025
PRODUCT_POINTS = 49

# OTA sweep, wide enough for its gain to fall to 10 and fine enough at the balance point.
OTA_SWEEP_V = 0.03
OTA_STEP_V = 50e-6
CI_FREQUENCY_HZ = 1e5


def _head(title: str, header: str, netlist: Path, includes=(), options: str = "") -> list:
    lines = [title, header.rstrip("\n")]
    if options:
        lines.append(f".option {options}")
    lines.append(f".include {netlist}")
    lines += [f".include {path}" for path in includes]
    return lines + [""]


def _bias(length: int, vdd: float, used: dict) -> list:
    """One lufdex_bias at the given length; outputs not named in `used` sink into 50 kOhm."""
    ports = ["ib_mi", "ib_mq", "ib_c", "ib_oi", "ib_oq", "it_i", "it_q", "vcm_sum", "vcm_out"]
    nodes, lines = [], []
    for port in ports:
        node = used.get(port, f"spare_{port}{length}")
        nodes.append(node)
        if port not in used and port.startswith(("ib", "it")):
            lines.append(f"rspare_{port}{length} {node} 0 50k")
    select = f"len{length}"
    lines.insert(0, f"vlen{length} {select} 0 {vdd if length == 16 else 0:g}")
    lines.insert(1, f"xbias{length} {select} {' '.join(nodes)} vdd 0 lufdex_bias")
    return lines


def figure_echo(name: str) -> str:
    return f'echo "figure {name} $&{name}"'


def coeff_states():
    """(select, negative, measuring time in ns) of every state of the coefficient run."""
    states = []
    for index in range(2 * SELECTS):
        end = SETTLE_NS + (index + 1) * STATE_NS
        states.append((index // 2, index % 2, end - 1))
    return states


def coeff_deck(header: str, netlist: Path, vdd: float) -> str:
    """Line voltages of both generators at every select and sign, with quad gate loads."""
    lines = _head("* model block run: coefficient lines", header, netlist, [COEFF])
    lines.append("vdd vdd 0 {vdd}")
    for length in LENGTHS:
        lines += _bias(length, vdd, {"ib_c": f"ib_c{length}"})
    lines.append("")

    # SELECT AND SIGN SEQUENCE
    # The first state holds through the settling time, and each change takes 0.1 ns.
    states = coeff_states()

    def source(name, level_of):
        points = []
        for index, (select, negative, end) in enumerate(states):
            level = level_of(select, negative)
            start = 0 if index == 0 else end + 1 - STATE_NS
            points.append(f"{start}n {level:g} {end + 0.9:.1f}n {level:g}")
        return f"{name} pwl({' '.join(points)})"

    for bit in range(SELECTS):
        lines.append(source(f"vsel{bit} sel{bit} 0", lambda select, negative, bit=bit: vdd * (select == bit)))
    lines.append(source("vneg neg 0", lambda select, negative: vdd * negative))
    lines.append("vchop chop 0 0")
    lines.append("")

    for length in LENGTHS:
        lines.append(f"xc{length} sel0 sel1 sel2 sel3 sel4 neg sel0 sel1 sel2 sel3 sel4 neg chop len{length} "
                     f"ib_c{length} ci_p{length} ci_n{length} cq_p{length} cq_n{length} vdd 0 lufdex_coeff")
        lines.append(f"vqs{length} qs{length} 0 0.25")
        lines.append(f"vqd{length} qd{length} 0 0.8")
        for line in ("ci_p", "ci_n", "cq_p", "cq_n"):
            for copy in (0, 1):
                lines.append(f"xq{copy}_{line}{length} qd{length} {line}{length} qs{length} 0 sg13_lv_nmos "
                             "w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u")
    lines.append("")

    total = states[-1][2] + 1
    saves = " ".join(f"{line}{length}" for length in LENGTHS for line in ("ci_p", "ci_n", "cq_p", "cq_n"))
    lines += [".control", f"save {saves}", f"tran 0.5n {total}n 0 2n"]
    for length in LENGTHS:
        for side in ("i", "q"):
            lines.append(f"let d{side}{length} = v(c{side}_p{length})-v(c{side}_n{length})")
            lines.append(f"let cm{side}{length} = (v(c{side}_p{length})+v(c{side}_n{length}))/2")
    for select, negative, end in states:
        for length in LENGTHS:
            for side in ("i", "q"):
                for quantity in ("d", "cm"):
                    name = f"{quantity}{side}{length}_{select}_{negative}"
                    lines.append(f"meas tran {name} find {quantity}{side}{length} at={end}n")
                    lines.append(figure_echo(name))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def mult_deck(header: str, netlist: Path, vdd: float, lines_v: dict, folder: Path) -> str:
    """DC transfer of the multiplier at every coefficient level, trim unit and chopped offset.

    lines_v maps (length, select) to the (cp, cn) voltages that the coefficient run gave.
    """
    lines = _head("* model block run: multiplier transfer", header, netlist, [MULT], options="klu")
    lines.append("vdd vdd 0 {vdd}")
    for length in LENGTHS:
        lines += _bias(length, vdd, {"ib_mi": f"ib{length}", "it_i": f"it{length}", "vcm_sum": f"vcm{length}"})
    lines.append("")
    lines.append("* SIGNAL THROUGH 1 KOHM PER SIDE")
    lines.append("vdif dif 0 0")
    lines.append(f"bip sigp 0 v={INPUT_CM_V}+v(dif)/2")
    lines.append(f"bin sign 0 v={INPUT_CM_V}-v(dif)/2")
    lines.append("rip sigp inp 1k")
    lines.append("rin sign inn 1k")
    lines.append("")
    lines.append("* CONTROLS, TRIM CODE 15")
    lines.append("vchop chop 0 0")
    for bit in range(5):
        lines.append(f"vtrim{bit} trim{bit} 0 {vdd if bit < 4 else 0:g}")
    lines.append("")
    lines.append("* COEFFICIENT LINES AND MULTIPLIERS")
    lines.append("* The ammeter between the summing nodes stands in for the integrator's virtual short.")
    for length in LENGTHS:
        cp, cn = lines_v[(length, 0)]
        lines.append(f"vcp{length} cp{length} 0 {cp:.6f}")
        lines.append(f"vcn{length} cn{length} 0 {cn:.6f}")
        lines.append(f"vam{length} outp{length} outn{length} 0")
        lines.append(f"x{length} inp inn cp{length} cn{length} chop trim0 trim1 trim2 trim3 trim4 len{length} "
                     f"ib{length} it{length} vcm{length} outp{length} outn{length} vdd 0 lufdex_mult")
    lines.append("")

    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save v(dif) i(vam8) i(vam16)"]
    stop = PRODUCT_START_V + (PRODUCT_POINTS - 1) * PRODUCT_STEP_V
    for select in range(SELECTS):
        for length in LENGTHS:
            cp, cn = lines_v[(length, select)]
            lines.append(f"alter vcp{length} dc={cp:.6f}")
            lines.append(f"alter vcn{length} dc={cn:.6f}")
        lines.append(f"dc vdif {PRODUCT_START_V} {stop:.4f} {PRODUCT_STEP_V}")
        lines.append(f"wrdata {folder / f'model_product{select}.txt'} v(dif) i(vam8) i(vam16)")

    # TRIM UNIT AND OFFSET AFTER THE CHOP
    # At zero input and zero coefficient: code 15, the same chopped, then code 16.
    for length in LENGTHS:
        cp, cn = lines_v[(length, SELECTS - 1)]
        lines.append(f"alter vcp{length} dc={cp:.6f}")
        lines.append(f"alter vcn{length} dc={cn:.6f}")
    steps = (("code15", []), ("chopped", [f"alter vchop dc={vdd:g}"]),
             ("code16", ["alter vchop dc=0"] + [f"alter vtrim{bit} dc={vdd if bit == 4 else 0:g}" for bit in range(5)]))
    for name, alters in steps:
        lines += alters
        lines.append("op")
        for length in LENGTHS:
            figure = f"id{length}_{name}"
            lines.append(f"let {figure} = -2*i(vam{length})")
            lines.append(figure_echo(figure))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sequence(length: int, pieces: int, bin_index: int = 1) -> list:
    """(select, negative) of the cosine path in each useful piece, as the sequencer steps them."""
    step = bin_index if length == 16 else 2 * bin_index
    result = []
    for piece in range(pieces):
        phase = (piece * step) % 16
        folded = phase % 8
        if folded > 4:
            folded = 8 - folded
        result.append((folded, int(4 < phase < 12)))
    return result


def _steps(name: str, changes: list) -> str:
    """A pwl source from (time in ns, level) changes, each taking EDGE_NS."""
    level = changes[0][1]
    points = [f"0 {level:g}"]
    for time, new_level in changes[1:]:
        points.append(f"{time:g}n {level:g} {time + EDGE_NS:g}n {new_level:g}")
        level = new_level
    return f"{name} pwl({' '.join(points)})"


def path_chop_times(length: int) -> list:
    """Times in ns of the chop edges, one in the middle of every piece from the first."""
    piece = PIECE_NS[length]
    stop = PATH_SETTLE_NS + (PATH_PIECES + 2) * max(PIECE_NS.values())
    return [piece / 2 + index * piece for index in range(int(stop // piece))]


def path_deck(header: str, netlist: Path, vdd: float, folder: Path) -> str:
    """Product current of a coefficient generator driving a multiplier through a bin sequence."""
    lines = _head("* model block run: coefficient path", header, netlist, [COEFF, MULT], options="klu")
    lines.append("vdd vdd 0 {vdd}")
    for length in LENGTHS:
        lines += _bias(length, vdd, {"ib_mi": f"ib{length}", "it_i": f"it{length}", "ib_c": f"ib_c{length}",
                                     "vcm_sum": f"vcm{length}"})
    lines.append("")
    lines.append("* SIGNAL THROUGH 1 KOHM PER SIDE")
    lines.append(f"bip sigp 0 v={INPUT_CM_V + PATH_INPUT_V / 2}")
    lines.append(f"bin sign 0 v={INPUT_CM_V - PATH_INPUT_V / 2}")
    lines.append("rip sigp inp 1k")
    lines.append("rin sign inn 1k")
    lines.append("")
    lines.append("* CONTROLS, TRIM CODE 15")
    for bit in range(5):
        lines.append(f"vtrim{bit} trim{bit} 0 {vdd if bit < 4 else 0:g}")
    for length in LENGTHS:
        piece = PIECE_NS[length]
        pieces = [(SELECTS - 1, 0)] + sequence(length, PATH_PIECES) + [(SELECTS - 1, 0)]
        starts = [0] + [PATH_SETTLE_NS + index * piece for index in range(PATH_PIECES + 1)]
        for bit in range(SELECTS):
            lines.append(_steps(f"vsel{bit}_{length} sel{bit}_{length} 0",
                                [(start, vdd * (select == bit)) for start, (select, _) in zip(starts, pieces)]))
        lines.append(_steps(f"vneg{length} neg{length} 0",
                            [(start, vdd * negative) for start, (_, negative) in zip(starts, pieces)]))
        chop = [(0, 0.0)] + [(time, vdd * ((index + 1) % 2)) for index, time in enumerate(path_chop_times(length))]
        lines.append(_steps(f"vchop{length} chop{length} 0", chop))
    lines.append("")
    lines.append("* PATHS")
    lines.append("* The ammeter between the summing nodes stands in for the integrator's virtual short.")
    for length in LENGTHS:
        selects = " ".join(f"sel{bit}_{length}" for bit in range(SELECTS))
        lines.append(f"xc{length} {selects} neg{length} {selects} neg{length} chop{length} len{length} "
                     f"ib_c{length} cp{length} cn{length} cqp{length} cqn{length} vdd 0 lufdex_coeff")
        for line in ("cqp", "cqn"):
            for copy in (0, 1):
                lines.append(f"xq{copy}_{line}{length} qd{length} {line}{length} qs{length} 0 sg13_lv_nmos "
                             "w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u")
        lines.append(f"vqs{length} qs{length} 0 0.25")
        lines.append(f"vqd{length} qd{length} 0 0.8")
        lines.append(f"vam{length} outp{length} outn{length} 0")
        lines.append(f"x{length} inp inn cp{length} cn{length} chop{length} trim0 trim1 trim2 trim3 trim4 len{length} "
                     f"ib{length} it{length} vcm{length} outp{length} outn{length} vdd 0 lufdex_mult")
    lines.append("")
    stop = PATH_SETTLE_NS + (PATH_PIECES + 2) * max(PIECE_NS.values())
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save i(vam8) i(vam16)",
              f"tran 0.1n {stop}n 0 1n",
              f"wrdata {folder / 'model_path.txt'} i(vam8) i(vam16)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def chain_deck(header: str, netlist: Path, vdd: float, lines_v: dict, folder: Path) -> str:
    """Integrator output of a multiplier at full scale driving its integrator, both signs of input."""
    lines = _head("* model block run: multiplier into integrator", header, netlist, [MULT], options="klu")
    lines.append("vdd vdd 0 {vdd}")
    for length in LENGTHS:
        lines += _bias(length, vdd, {"ib_mi": f"ib{length}", "it_i": f"it{length}", "ib_oi": f"ibo{length}",
                                     "vcm_sum": f"vcs{length}", "vcm_out": f"vco{length}"})
    lines.append("")
    lines.append("* SIGNAL THROUGH 1 KOHM PER SIDE")
    flip = CHAIN_RESET_NS + CHAIN_PHASE_NS
    lines.append(f"vdif dif 0 pwl(0 {PATH_INPUT_V} {flip}n {PATH_INPUT_V} {flip + EDGE_NS:g}n {-PATH_INPUT_V})")
    lines.append(f"bip sigp 0 v={INPUT_CM_V}+v(dif)/2")
    lines.append(f"bin sign 0 v={INPUT_CM_V}-v(dif)/2")
    lines.append("rip sigp inp 1k")
    lines.append("rin sign inn 1k")
    lines.append("")
    lines.append("* CONTROLS, TRIM CODE 15, CLOCK FOR THE CMFB")
    lines.append("vchop chop 0 0")
    for bit in range(5):
        lines.append(f"vtrim{bit} trim{bit} 0 {vdd if bit < 4 else 0:g}")
    lines.append(f"vrst rst 0 pwl(0 {vdd:g} {CHAIN_RESET_NS}n {vdd:g} {CHAIN_RESET_NS + EDGE_NS:g}n 0)")
    for length in LENGTHS:
        piece = PIECE_NS[length]
        lines.append(f"vclk{length} clk{length} 0 pulse(0 {vdd:g} {piece / 2:g}n 0.2n 0.2n {piece / 2 - 0.2:g}n {piece}n)")
    lines.append("")
    lines.append("* MULTIPLIERS AND INTEGRATORS")
    for length in LENGTHS:
        cp, cn = lines_v[(length, 0)]
        lines.append(f"vcp{length} cp{length} 0 {cp:.6f}")
        lines.append(f"vcn{length} cn{length} 0 {cn:.6f}")
        lines.append(f"x{length} inp inn cp{length} cn{length} chop trim0 trim1 trim2 trim3 trim4 len{length} "
                     f"ib{length} it{length} vcs{length} sp{length} sn{length} vdd 0 lufdex_mult")
        lines.append(f"xint{length} sp{length} sn{length} op{length} on{length} clk{length} rst len{length} "
                     f"ibo{length} vco{length} vdd 0 lufdex_integ")
        lines.append(f"clp{length} op{length} 0 0.5p")
        lines.append(f"cln{length} on{length} 0 0.5p")
    lines.append("")
    stop = flip + CHAIN_PHASE_NS
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save op8 on8 op16 on16",
              f"tran 0.1n {stop}n 0 1n",
              f"wrdata {folder / 'model_chain.txt'} v(op8,on8) v(op16,on16)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def integ_deck(header: str, netlist: Path, vdd: float, folder: Path) -> str:
    """C_I from the closed integrator's impedance, the OTA's DC gain and swing open-loop."""
    lines = _head("* model block run: integrator", header, netlist)
    lines.append("vdd vdd 0 {vdd}")
    lines.append("vlow low 0 0")
    lines.append("vclk clk 0 0")
    for length in LENGTHS:
        lines += _bias(length, vdd, {"ib_oi": f"ibi{length}", "ib_oq": f"ibo{length}",
                                     "vcm_sum": f"vcs{length}", "vcm_out": f"vcm{length}"})
    lines.append("vdif dif 0 0")
    lines.append("")
    for length in LENGTHS:
        lines.append(f"* INTEGRATOR, {length} POINTS")
        lines.append("* The summing nodes hold their level through 10 Mohm, and antiphase currents drive them.")
        lines.append(f"xint{length} sp{length} sn{length} op{length} on{length} clk low len{length} "
                     f"ibi{length} vcm{length} vdd 0 lufdex_integ")
        lines.append(f"rsp{length} sp{length} vcs{length} 10meg")
        lines.append(f"rsn{length} sn{length} vcs{length} 10meg")
        lines.append(f"iacp{length} 0 sp{length} dc 0 ac 1")
        lines.append(f"iacn{length} sn{length} 0 dc 0 ac 1")
        lines.append(f"clp{length} op{length} 0 0.5p")
        lines.append(f"cln{length} on{length} 0 0.5p")
        lines.append("* The control node has no DC path of its own, so a servo holds it through 1 Gohm.")
        lines.append(f"bset{length} set{length} 0 v=v(ibi{length})+20*((v(op{length})+v(on{length}))/2-v(vcm{length}))")
        lines.append(f"rset{length} set{length} xint{length}.control 1g")
        lines.append("")
        lines.append(f"* OTA OPEN LOOP, {length} POINTS")
        lines.append(f"bgp{length} gp{length} 0 v=v(vcs{length})+v(dif)/2")
        lines.append(f"bgn{length} gn{length} 0 v=v(vcs{length})-v(dif)/2")
        lines.append(f"xota{length} gp{length} gn{length} ap{length} an{length} ctl{length} ibo{length} vdd 0 "
                     "lufdex_integ_ota")
        lines.append(f"bsetota{length} setota{length} 0 v=v(ibo{length})+20*((v(ap{length})+v(an{length}))/2-v(vcm{length}))")
        lines.append(f"rsetota{length} setota{length} ctl{length} 1g")
        lines.append("")

    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    lines.append(f"ac lin 1 {CI_FREQUENCY_HZ:g} {CI_FREQUENCY_HZ:g}")
    for length in LENGTHS:
        # Each side takes 1 A, so the differential output is 2/(omega C_I).
        name = f"ci{length}"
        lines.append(f"let {name} = 2/(2*pi*{CI_FREQUENCY_HZ:g}*abs(v(op{length})-v(on{length})))")
        lines.append(figure_echo(name))
    lines.append(f"dc vdif {-OTA_SWEEP_V:g} {OTA_SWEEP_V:g} {OTA_STEP_V:g}")
    lines.append(f"wrdata {folder / 'model_ota.txt'} v(dif) v(ap8,an8) v(ap16,an16)")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(header: str, netlist: Path, vdd: float, lines_v: dict, folder: Path) -> str:
    """Short-circuit product current noise at full-scale and zero coefficient, input shorted.

    No KLU here, because it breaks .noise.
    """
    lines = _head("* model block run: product current noise", header, netlist, [MULT])
    lines.append("vdd vdd 0 {vdd}")
    for length in LENGTHS:
        lines += _bias(length, vdd, {"ib_mi": f"ib{length}", "it_i": f"it{length}", "vcm_sum": f"vcm{length}"})
    lines.append("")
    lines.append("* The bench's source resistors are left out, so only the channel's own noise counts.")
    lines.append("vdif dif 0 dc 0 ac 1")
    lines.append(f"bip inp 0 v={INPUT_CM_V}+v(dif)/2")
    lines.append(f"bin inn 0 v={INPUT_CM_V}-v(dif)/2")
    lines.append("vchop chop 0 0")
    for bit in range(5):
        lines.append(f"vtrim{bit} trim{bit} 0 {vdd if bit < 4 else 0:g}")
    for length in LENGTHS:
        cp, cn = lines_v[(length, 0)]
        lines.append(f"vcp{length} cp{length} 0 {cp:.6f}")
        lines.append(f"vcn{length} cn{length} 0 {cn:.6f}")
        lines.append(f"vam{length} outp{length} outn{length} 0")
        lines.append(f"hsense{length} sense{length} 0 vam{length} 1")
        lines.append(f"x{length} inp inn cp{length} cn{length} chop trim0 trim1 trim2 trim3 trim4 len{length} "
                     f"ib{length} it{length} vcm{length} outp{length} outn{length} vdd 0 lufdex_mult")
    lines.append("")
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    # Each noise analysis leaves its spectrum in one plot and its totals in the next.
    analysis = 0
    for select, name in ((0, "full"), (SELECTS - 1, "zero")):
        for length in LENGTHS:
            cp, cn = lines_v[(length, select)]
            lines.append(f"alter vcp{length} dc={cp:.6f}")
            lines.append(f"alter vcn{length} dc={cn:.6f}")
        for length in LENGTHS:
            lines.append(f"noise v(sense{length}) vdif dec 10 100k 10meg")
            lines.append(f"wrdata {folder / f'model_noise{length}_{name}.txt'} noise{2 * analysis + 1}.onoise_spectrum")
            analysis += 1
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"
