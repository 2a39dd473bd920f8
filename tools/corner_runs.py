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
CONFIG = WORK / "crossings.toml"
RESULTS = WORK / "results.json"
DOC = ROOT / "doc" / "crossings.rst"
NO_INJECTOR = ROOT / "build" / "noinjector"
PROCESSES = 2

# CROSSINGS
# tt runs first as the reference. Every other corner lies inside the specification's supply
# and temperature range but outside the three locked corners.
HOT_LOW = ("85 C and 1.14 V, because at the locked corners the hot end gave the smallest "
           "headroom margins and the lowest common-mode margin, and the low supply leaves the "
           "least headroom")
SKEWED = "res and cap typical, at 1.14 V, where headroom binds"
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
     "note": "slow transistors against fast passives, at " + HOT_LOW},
    {"name": "ff_wcs_hot_1v14", "process": "ff", "vdd": 1.14, "temp": 85, "rc": "wcs",
     "note": "fast transistors against slow passives, at " + HOT_LOW},
    {"name": "sf_cold_1v14", "process": "sf", "vdd": 1.14, "temp": -20, "rc": "typ", "note": SKEWED},
    {"name": "sf_hot_1v14", "process": "sf", "vdd": 1.14, "temp": 85, "rc": "typ", "note": SKEWED},
    {"name": "fs_cold_1v14", "process": "fs", "vdd": 1.14, "temp": -20, "rc": "typ", "note": SKEWED},
    {"name": "fs_hot_1v14", "process": "fs", "vdd": 1.14, "temp": 85, "rc": "typ", "note": SKEWED},
]

# BENCHES AND THE FIGURES SHOWN
# Longest first, so that the two lanes finish close together.
BENCHES = {
    "reset": ["residual_pct", "r_out_ohm"],
    "stability": ["ota_pm_deg", "cm_pm_deg", "headroom_mult_v", "headroom_ota_v",
                  "headroom_coeff_v", "headroom_bias_v"],
    "mult_dc": ["g8_uav", "ratio_16_8", "tail_margin_v", "fold_margin_v", "sink_margin_v",
                "load_margin_v", "quad_gate_margin_v"],
    "integ_ac": ["ota_pm_deg", "cm_pm_deg", "ugf_mhz"],
    "coeff_dc": ["vc_v", "fs_mv", "fs16_mv"],
    "startup": ["time_us", "settled_1u", "settled_100u", "dead_time_us", "settled_dead"],
    "bias_dc": ["ib8_ua", "ib16_ua"],
}

# EXTRA ROWS
# Rows of our own for these runs alone, so that signoff judges the headroom and the
# integrator's own margins too. They are not part of the sign-off.
EXTRA_ROWS = [
    ("headroom_mult", "stability.headroom_mult_v", "min", 0.05, "V"),
    ("headroom_ota", "stability.headroom_ota_v", "min", 0.05, "V"),
    ("headroom_coeff", "stability.headroom_coeff_v", "min", 0.05, "V"),
    ("headroom_bias", "stability.headroom_bias_v", "min", 0.05, "V"),
    ("integ_ota_phase_margin", "integ_ac.ota_pm_deg", "min", 55, "deg"),
    ("integ_cm_phase_margin", "integ_ac.cm_pm_deg", "min", 55, "deg"),
]

SUMMARY = re.compile(r"^(\S+) (\S+): (.*)$")
ROW = re.compile(r"^row (\S+), ([^:]*): (.*)$")


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()


def write_config():
    lines = ['include = "signoff/lufdex.toml"', ""]
    for corner in CROSSINGS[1:]:
        lines += ["[[corner]]", f'name = "{corner["name"]}"', f'process = "{corner["process"]}"',
                  f'vdd = {corner["vdd"]}', f'temp = {corner["temp"]}']
        if corner["rc"] != "typ":
            lines += [f'res = "{corner["rc"]}"', f'cap = "{corner["rc"]}"']
        lines.append("")
    for name, figure, bound, value, unit in EXTRA_ROWS:
        lines += ["[[spec]]", f'name = "{name}"', f'figure = "{figure}"', f"{bound} = {value}",
                  f'unit = "{unit}"', f'about = "{figure}, crossed corners only"', ""]
    WORK.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text("\n".join(lines))
    subprocess.run(["signoff", "validate", str(CONFIG.relative_to(ROOT))], cwd=ROOT, check=True)


def parse(output, bench, corner):
    figures, rows, netlist, other = {}, {}, "", []
    for line in output.splitlines():
        line = line.strip()
        summary = SUMMARY.match(line)
        row = ROW.match(line)
        if row:
            rows[row.group(1)] = {"status": row.group(2), "detail": row.group(3)}
        elif summary and summary.group(1) == bench and summary.group(2) == corner:
            for item in summary.group(3).split(", "):
                name, _, value = item.partition("=")
                figures[name] = value
        elif line.startswith("Not a sign-off."):
            netlist = "extracted" if "xtracted" in line else "schematic"
        elif line:
            other.append(line)
    return figures, rows, netlist, other


def run_one(bench, corner):
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench, "--corner", corner]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (WORK / f"{bench}.{corner}.out").write_text(output)
    figures, rows, netlist, other = parse(output, bench, corner)

    # signoff exits non-zero on a missed row too, which is a result, not a failed run.
    reasons = []
    missed = any(row["status"].startswith("missed") for row in rows.values())
    if done.returncode != 0 and not missed:
        reasons.append(f"signoff exited with {done.returncode}")
    missing = [name for name in BENCHES[bench] if name not in figures]
    if missing:
        reasons.append("no value for " + ", ".join(missing))
    for name, row in rows.items():
        if row["status"].startswith("not measured"):
            reasons.append(f"{name}: {row['detail']}")
    if reasons and other:
        reasons.append(" / ".join(other[-3:]))
    return {"bench": bench, "corner": corner, "ran": not reasons, "reasons": reasons,
            "figures": {name: figures[name] for name in BENCHES[bench] if name in figures},
            "rows": rows, "netlist": netlist}


def run_all():
    write_config()
    queue = list(BENCHES)
    results = []
    lock = threading.Lock()

    # One lane runs every corner of a bench in turn, because signoff empties a bench's run
    # folder at the start of each run.
    def lane():
        while True:
            with lock:
                if not queue:
                    return
                bench = queue.pop(0)
            for corner in CROSSINGS:
                result = run_one(bench, corner["name"])
                with lock:
                    results.append(result)
                    state = "ran" if result["ran"] else "FAILED"
                    print(f"{bench} {corner['name']}: {state}", flush=True)

    lanes = [threading.Thread(target=lane) for _ in range(PROCESSES)]
    for thread in lanes:
        thread.start()
    for thread in lanes:
        thread.join()

    changed = git("status", "--porcelain", "--", "spice", "benches", "signoff")
    record = {"commit": git("rev-parse", "--short", "HEAD"), "date": date.today().isoformat(),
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


def misses(record):
    found = []
    for result in record["results"]:
        for name, row in sorted(result["rows"].items()):
            if row["status"].startswith("missed"):
                found.append((result["corner"], result["bench"], name, row["detail"]))
        if not result["ran"]:
            found.append((result["corner"], result["bench"], "run", "; ".join(result["reasons"])))
    order = {corner["name"]: index for index, corner in enumerate(CROSSINGS)}
    return sorted(found, key=lambda entry: (order.get(entry[0], 99), entry[1], entry[2]))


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
        "from 1.14 to 1.26 V at any temperature from -20 to 85 C, and the passives and the two "
        "transistor types of the kit vary apart. We run the shortest bench of each block, and "
        "the short channel benches, once at each crossing below. These runs are outside CI and "
        "gate nothing.", "",
        f"Every figure here comes from the {kind}, from ``signoff sim`` runs of the circuit of "
        f"commit {record['commit']}{state}, made on {record['date']}. The crossings are extra "
        "corners of a configuration that the script writes into the build folder. It includes "
        "the sign-off configuration, so the benches, cells and kit corner libraries are the "
        "sign-off's own.", "",
        "Corners", "-------", "",
        ".. list-table::", "   :header-rows: 1", "",
        "   * - Corner", "     - Process", "     - Supply", "     - Temperature",
        "     - res, cap", "     - Choice",
    ]
    for corner in CROSSINGS:
        lines += [f"   * - {corner['name']}", f"     - {corner['process']}",
                  f"     - {corner['vdd']} V", f"     - {corner['temp']} C",
                  f"     - {corner['rc']}", f"     - {corner['note'][0].upper() + corner['note'][1:]}"]
    lines += [
        "", "Rows", "----", "",
        "signoff judges every figure against the locked rows that apply at every corner "
        "(phase margins at least 55 deg, reset residual at most 0.5 %, start-up at most 2 us "
        "with both ramps settled) and against rows of our own for these runs: every "
        "headroom_*_v at least 0.05 V, and the integrator bench's own phase margins at least "
        "55 deg. A figure shows the least and greatest value that the bench printed "
        "(both lengths, both loops or both ramps). dead_time_us and settled_dead come from the "
        "start from the dead state and have no row.", "",
        "Results", "-------", "",
        ".. list-table::", "   :header-rows: 1", "",
        "   * - Corner", "     - Bench", "     - Run", "     - Figures", "     - Rows",
    ]
    order = {corner["name"]: index for index, corner in enumerate(CROSSINGS)}
    bench_order = {bench: index for index, bench in enumerate(
        ["bias_dc", "coeff_dc", "mult_dc", "integ_ac", "stability", "reset", "startup"])}
    for result in sorted(record["results"],
                         key=lambda entry: (order[entry["corner"]], bench_order[entry["bench"]])):
        run = "ran" if result["ran"] else "failed: " + "; ".join(result["reasons"])
        figures = ", ".join(f"{name} {value}" for name, value in result["figures"].items())
        lines += [f"   * - {result['corner']}", f"     - {result['bench']}", f"     - {cell(run)}",
                  f"     - {cell(figures)}", f"     - {cell(rows_text(result))}"]
    found = misses(record)
    lines += ["", "Misses", "------", ""]
    if found:
        lines.append("These rows were missed, or the run failed:")
        lines.append("")
        for corner, bench, name, detail in found:
            lines.append(f"- {corner}, {bench}, {name}: {cell(detail)}")
    else:
        lines.append("Every run finished and every row was met.")
    lines.append("")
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
        figures, _, _, _ = parse(output, "startup", corner)
        shown = ", ".join(f"{name} = {figures.get(name, 'missing')}" for name in BENCHES["startup"])
        print(f"{corner}: {shown}", flush=True)
        failed |= done.returncode != 0 or "dead_time_us" not in figures
    if failed:
        raise SystemExit("error: a start-up run without the injector failed")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("command", choices=["crossings", "table", "no-injector"])
    command = parser.parse_args().command
    if command == "crossings":
        write_doc(run_all())
    elif command == "table":
        if not RESULTS.is_file():
            raise SystemExit(f"error: {RESULTS.relative_to(ROOT)} is missing; run the crossings first")
        write_doc(json.loads(RESULTS.read_text()))
    else:
        no_injector()


if __name__ == "__main__":
    sys.exit(main())
