import argparse
import json
import re
import subprocess
import sys
import threading
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "crossings"
RESULTS = WORK / "results.json"
DOC = ROOT / "doc" / "crossings.rst"
NO_INJECTOR = ROOT / "build" / "noinjector"
PROCESSES = 2  # runs at a time unless --jobs says otherwise

# CROSSINGS
# tt runs first as the reference. Every other corner lies inside the specification's supply
# and temperature range but outside the three locked corners.
SKEWED = "skewed process, typical passives"
CROSSINGS = [
    {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27, "rc": "typ",
     "note": "the locked typical corner, for reference"},
    {"name": "ss_hot_1v14", "process": "ss", "vdd": 1.14, "temp": 85, "rc": "wcs",
     "note": "the slow corner's process and passives at the hot end"},
    {"name": "ff_hot_1v14", "process": "ff", "vdd": 1.14, "temp": 85, "rc": "bcs",
     "note": "the fast corner's process and passives at the low supply"},
    {"name": "ff_cold_1v26", "process": "ff", "vdd": 1.26, "temp": -20, "rc": "bcs",
     "note": "the fast corner's process and passives at the cold end"},
    {"name": "ss_bcs_hot_1v14", "process": "ss", "vdd": 1.14, "temp": 85, "rc": "bcs",
     "note": "slow transistors against fast passives"},
    {"name": "ff_wcs_hot_1v14", "process": "ff", "vdd": 1.14, "temp": 85, "rc": "wcs",
     "note": "fast transistors against slow passives"},
    {"name": "sf_cold_1v14", "process": "sf", "vdd": 1.14, "temp": -20, "rc": "typ", "note": SKEWED},
    {"name": "sf_hot_1v14", "process": "sf", "vdd": 1.14, "temp": 85, "rc": "typ", "note": SKEWED},
    {"name": "fs_cold_1v14", "process": "fs", "vdd": 1.14, "temp": -20, "rc": "typ", "note": SKEWED},
    {"name": "fs_hot_1v14", "process": "fs", "vdd": 1.14, "temp": 85, "rc": "typ", "note": SKEWED},
]

# BENCHES AND THE FIGURES SHOWN
# Longest first, so that the two lanes finish close together.
BENCHES = {
    "reset": ["residual_pct", "r_out_ohm"],
    "stability": ["ota_pm_deg", "cm_pm_deg", "level_pm_deg", "headroom_mult_v", "headroom_ota_v",
                  "headroom_coeff_v", "headroom_bias_v"],
    "mult_dc": ["g8_uav", "ratio_16_8", "tail_margin_v", "fold_margin_v", "sink_margin_v",
                "load_margin_v", "quad_gate_margin_v"],
    "integ_ac": ["ota_pm_deg", "cm_pm_deg", "ugf_mhz"],
    "coeff_dc": ["vc_v", "fs_mv", "fs16_mv"],
    "startup": ["time_us", "settled_1u", "settled_100u", "dead_time_us", "settled_dead"],
    "bias_dc": ["ib8_ua", "ib16_ua"],
}

# EXTRA ROWS
# Rows of our own for these runs alone, so that signoff judges the integrator's own margins
# too. They are not part of the sign-off.
EXTRA_ROWS = [
    ("integ_ota_phase_margin", "integ_ac.ota_pm_deg", "min", 55, "deg"),
    ("integ_cm_phase_margin", "integ_ac.cm_pm_deg", "min", 55, "deg"),
]

FIGURE = re.compile(r"^(\w+) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")
ROW = re.compile(r"^row (\S+), ([^:]*): (.*)$")


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()


# One configuration a crossing, each with a run folder of its own, because signoff empties a
# bench's run folder at the start of each run: so every bench can run at every crossing at once.
# Each includes the block benches' configuration, which includes the sign-off's.
def config_of(corner_name):
    return WORK / f"crossings_{corner_name}.toml"


def write_config():
    WORK.mkdir(parents=True, exist_ok=True)
    for corner in CROSSINGS:
        lines = ['include = "tools/blocks.toml"', ""]
        if corner["name"] != "tt":  # tt is locked already
            lines += ["[[corner]]", f'name = "{corner["name"]}"', f'process = "{corner["process"]}"',
                      f'vdd = {corner["vdd"]}', f'temp = {corner["temp"]}']
            if corner["rc"] != "typ":
                lines += [f'res = "{corner["rc"]}"', f'cap = "{corner["rc"]}"']
            lines.append("")
        for name, figure, bound, value, unit in EXTRA_ROWS:
            lines += ["[[spec]]", f'name = "{name}"', f'figure = "{figure}"', f"{bound} = {value}",
                      f'unit = "{unit}"', f'about = "{figure}, crossed corners only"', ""]
        config = config_of(corner["name"])
        config.write_text("\n".join(lines))
        subprocess.run(["signoff", "validate", str(config.relative_to(ROOT))], cwd=ROOT, check=True)


def parse(output, bench, corner):
    rows, netlist, other = {}, "", []
    for line in output.splitlines():
        line = line.strip()
        row = ROW.match(line)
        if row:
            rows[row.group(1)] = {"status": row.group(2), "detail": row.group(3)}
        elif line.startswith("Not a sign-off."):
            netlist = "extracted" if "xtracted" in line else "schematic"
        elif line and not line.startswith(f"{bench} {corner}: "):
            other.append(line)
    return rows, netlist, other


# signoff's own summary line leaves out figures past the first thirty or so, so the shown
# figures are read from the run's log, least and greatest of every value printed.
def figures_of(log, names):
    values = {}
    if log.is_file():
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match and match.group(1) in names:
                values.setdefault(match.group(1), []).append(float(match.group(2)))
    shown = {}
    for name in names:
        if name in values:
            least, greatest = min(values[name]), max(values[name])
            shown[name] = f"{least:.5g}" if least == greatest else f"{least:.5g}..{greatest:.5g}"
    return shown


def run_one(bench, corner):
    config = config_of(corner)
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (WORK / f"{bench}.{corner}.out").write_text(output)
    rows, netlist, other = parse(output, bench, corner)
    log = ROOT / "build" / "signoff" / f"{config.stem}.sim.{bench}" / "spec" / bench / corner / "run.log"
    figures = figures_of(log, BENCHES[bench])

    # signoff exits non-zero on a missed row too, which is a result, not a failed run.
    reasons = []
    missed = any(row["status"].startswith("missed") for row in rows.values())
    if done.returncode != 0 and not missed:
        reasons.append(f"signoff exited with {done.returncode}")
    missing = [name for name in BENCHES[bench] if name not in figures]
    if missing:
        reasons.append("no value for " + ", ".join(missing))
    for row in rows.values():
        if row["status"].startswith("not measured"):
            reasons.append(row["detail"])
    if reasons and other:
        reasons.append(" / ".join(other[-3:]))
    return {"bench": bench, "corner": corner, "ran": not reasons, "reasons": reasons,
            "figures": figures, "rows": rows, "netlist": netlist}


def circuit_commit():
    return git("log", "-1", "--format=%h", "--", "spice", "benches", "signoff/*.toml", "tools/blocks.toml")


def run_all(selection, jobs):
    write_config()
    queue = [(bench, corner["name"]) for bench in BENCHES if not selection or bench in selection
             for corner in CROSSINGS]
    results = []
    if selection:
        if not RESULTS.is_file():
            raise SystemExit("error: a bench selection needs the results of a whole run to merge into")
        earlier = json.loads(RESULTS.read_text())
        if earlier["commit"] != circuit_commit() or earlier["changed"]:
            raise SystemExit("error: the earlier results are of another circuit; run every bench")
        results = [result for result in earlier["results"] if result["bench"] not in selection]
    lock = threading.Lock()

    def lane():
        while True:
            with lock:
                if not queue:
                    return
                bench, corner = queue.pop(0)
            result = run_one(bench, corner)
            with lock:
                results.append(result)
                state = "ran" if result["ran"] else "FAILED"
                print(f"{bench} {corner}: {state}", flush=True)

    lanes = [threading.Thread(target=lane) for _ in range(jobs)]
    for thread in lanes:
        thread.start()
    for thread in lanes:
        thread.join()

    changed = git("status", "--porcelain", "--", "spice", "benches", "signoff/*.toml", "tools/blocks.toml")
    record = {"commit": circuit_commit(), "date": date.today().isoformat(),
              "changed": changed.splitlines(), "results": results}
    RESULTS.write_text(json.dumps(record, indent=1))
    return record


# TABLE
def cell(text):
    return text.replace("|", "/").replace("*", "\\*") if text else "-"


def rows_text(result):
    parts = []
    for name, row in sorted(result["rows"].items()):
        status = row["status"].replace(" on the schematic", "").replace(" on the extracted layout", "")
        parts.append(f"{name} {status}")
    return "; ".join(parts)


def reason_text(result):
    unique = []
    for reason in result["reasons"]:
        reason = re.sub(r"^(\S+: )?\d+ of \d+ runs gave no value: at \S+, ", "", reason)
        reason = re.sub(r"; see build/\S+$", "", reason)
        if reason not in unique:
            unique.append(reason)
    plain = [reason for reason in unique
             if not reason.startswith(("signoff exited", "no value for"))]
    return "; ".join(plain or unique)


def ordered(results):
    corners = {corner["name"]: index for index, corner in enumerate(CROSSINGS)}
    benches = {bench: index for index, bench in enumerate(
        ["bias_dc", "coeff_dc", "mult_dc", "integ_ac", "stability", "reset", "startup"])}
    return sorted(results, key=lambda result: (corners[result["corner"]], benches[result["bench"]]))


def miss_lines(record):
    missed, failed = {}, []
    for result in ordered(record["results"]):
        for name, row in result["rows"].items():
            if row["status"].startswith("missed"):
                worst, _, rest = row["detail"].partition(" (")
                number, _, unit = worst.partition(" ")
                limit = rest.split(")")[0] + (f" {unit}" if unit else "")
                worst = f"{float(number):.3g}" + (f" {unit}" if unit else "")
                entry = missed.setdefault(name, {"bench": result["bench"], "limit": limit, "at": []})
                entry["at"].append(f"{result['corner']} ({worst})")
        if not result["ran"]:
            failed.append(f"- {result['bench']} at {result['corner']}: {cell(reason_text(result))}")
    lines = []
    for name, entry in missed.items():
        lines.append(f"- {name} ({entry['bench']}, {entry['limit']}) was missed at "
                     + ", ".join(entry["at"]) + ".")
    return lines, failed


def write_doc(record):
    kinds = {result["netlist"] for result in record["results"] if result["netlist"]}
    kind = " and ".join(sorted(kinds)) or "no netlist reported"
    state = "" if not record["changed"] else " with uncommitted changes in " + ", ".join(
        line[3:] for line in record["changed"])
    lines = [
        ".. Generated by make crossings (python3 tools/corner_runs.py crossings); do not edit.", "",
        "Crossed corners", "===============", "",
        "The locked corners pair slow transistors with the cold end and the low supply, and fast "
        "transistors with the hot end and the high supply. The specification allows any supply "
        "from 1.14 to 1.26 V at any temperature from -20 to 85 C, and the kit's passives and its "
        "two transistor types vary apart. We run the shortest bench of each block, and the short "
        "channel benches, once at each crossing below. These runs are outside CI and gate "
        "nothing.", "",
        f"Every figure here comes from the {kind}, from ``signoff sim`` runs of the circuit of "
        f"commit {record['commit']}{state}, made on {record['date']}. Each crossing is an extra "
        "corner of a configuration of its own that the script writes into the build folder. "
        "Each configuration includes the block benches' configuration (``tools/blocks.toml``), "
        "which includes the sign-off configuration, so the benches, the cells and the kit's "
        "corner libraries are those of the sign-off.", "",
        "Corners", "-------", "",
        ".. list-table::", "   :header-rows: 1", "",
        "   * - Corner", "     - Process", "     - Supply", "     - Temperature",
        "     - res, cap", "     - Crossing",
    ]
    for corner in CROSSINGS:
        lines += [f"   * - {corner['name']}", f"     - {corner['process']}",
                  f"     - {corner['vdd']} V", f"     - {corner['temp']} C",
                  f"     - {corner['rc']}", f"     - {corner['note']}"]
    lines += [
        "",
        "We run the two crossings of passives against transistors at 85 C and 1.14 V. At the "
        "locked corners the hot end gave the smallest headroom in the multiplier, the "
        "coefficient generator and the bias, and the lowest common-mode phase margin "
        "(stability at fast_hot, in the datasheet), and the low supply leaves the least "
        "headroom. The skewed processes run with typical passives at 1.14 V, where headroom "
        "binds, at both ends of the temperature range.", "",
        "Rows", "----", "",
        "signoff judges every figure against the rows of the sign-off that apply at every "
        "corner (phase margins at least 55 deg, every ``headroom_*_v`` figure at least 0.05 V, "
        "reset residual at most 0.5 %, start-up at most 2 us with both ramps settled). It also "
        "judges rows of our own, which hold only for these runs: the integrator bench's own "
        "phase margins at least 55 deg. A figure shows the least and the greatest value that the bench "
        "printed, over both lengths, both loops or both ramps. dead_time_us and settled_dead "
        "come from the start from the dead state and have no row.", "",
        "Results", "-------", "",
        ".. list-table::", "   :header-rows: 1", "",
        "   * - Corner", "     - Bench", "     - Run", "     - Figures", "     - Rows",
    ]
    for result in ordered(record["results"]):
        run = "ran" if result["ran"] else "failed: " + reason_text(result)
        figures = ", ".join(f"{name} {value}" for name, value in result["figures"].items())
        lines += [f"   * - {result['corner']}", f"     - {result['bench']}", f"     - {cell(run)}",
                  f"     - {cell(figures)}", f"     - {cell(rows_text(result))}"]

    missed, failed = miss_lines(record)
    lines += ["", "Misses", "------", ""]
    if not missed and not failed:
        lines += ["Every run finished and every row was met.", ""]
    if missed:
        lines += ["Rows missed, with the worst value at each corner:", "", *missed, ""]
    if failed:
        lines += ["Runs that failed or did not finish, with signoff's reason:", "", *failed, ""]
    DOC.write_text("\n".join(lines))


# START-UP WITHOUT THE INJECTOR
def no_injector():
    source = (ROOT / "spice" / "lufdex_bias.spice").read_text().splitlines()
    injector = [line for line in source if line.startswith("XMSI ")]
    if len(injector) != 1:
        raise SystemExit("error: expected exactly one injector device XMSI in lufdex_bias")
    NO_INJECTOR.mkdir(parents=True, exist_ok=True)
    netlist = NO_INJECTOR / "lufdex_bias.spice"
    netlist.write_text("\n".join(line for line in source if not line.startswith("XMSI ")) + "\n")
    config = NO_INJECTOR / "noinjector.toml"
    config.write_text('include = "signoff/lufdex.toml"\n\n[[cell]]\nname = "lufdex_bias"\n'
                      f'schematic = "{netlist.relative_to(ROOT)}"\n')
    subprocess.run(["signoff", "validate", str(config.relative_to(ROOT))], cwd=ROOT, check=True)

    failed = False
    for corner in ("tt", "slow_cold", "fast_hot"):
        done = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), "startup",
                               "--corner", corner], cwd=ROOT, capture_output=True, text=True)
        output = done.stdout + done.stderr
        (NO_INJECTOR / f"startup.{corner}.out").write_text(output)
        log = ROOT / "build" / "signoff" / f"{config.stem}.sim.startup" / "spec" / "startup" / corner / "run.log"
        figures = figures_of(log, BENCHES["startup"])
        shown = ", ".join(f"{name} = {figures.get(name, 'missing')}" for name in BENCHES["startup"])
        print(f"{corner}: {shown}", flush=True)
        failed |= done.returncode != 0 or "dead_time_us" not in figures
    if failed:
        raise SystemExit("error: a start-up run without the injector failed")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("command", choices=["crossings", "table", "no-injector"])
    parser.add_argument("--bench", action="append", choices=list(BENCHES),
                        help="run these benches again and keep the others' results")
    parser.add_argument("--jobs", type=int, default=PROCESSES, help="runs at a time")
    arguments = parser.parse_args()
    command = arguments.command
    if command == "crossings":
        write_doc(run_all(arguments.bench or [], max(1, arguments.jobs)))
    elif command == "table":
        if not RESULTS.is_file():
            raise SystemExit(f"error: {RESULTS.relative_to(ROOT)} is missing; run the crossings first")
        write_doc(json.loads(RESULTS.read_text()))
    else:
        no_injector()


if __name__ == "__main__":
    sys.exit(main())
