import argparse
import re
from collections import defaultdict
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SUMMED = ("w", "ad", "as", "pd", "ps")


def _joined(text: str) -> list:
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _value(text: str) -> float:
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def merge(text: str):
    """Fingers of one device (same model, length and nets) become one device, as in the schematic.

    Devices whose four terminals sit on one net (the shorted dummies at the ends of each row)
    carry no current and load no other net, so they are left out.
    """
    kept, groups, order = [], defaultdict(list), []
    dropped = 0
    for line in _joined(text):
        words = line.split()
        if len(words) >= 6 and words[0][0] in "Xx" and words[5] in MOS_MODELS:
            drain, gate, source, bulk, model = words[1:6]
            params = dict(word.split("=", 1) for word in words[6:])
            if len({drain, gate, source, bulk}) == 1:
                dropped += 1
                continue
            key = (model, frozenset((drain, source)), gate, bulk, params["l"],
                   tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED)))
            if key not in groups:
                order.append(key)
                kept.append(key)
            groups[key].append((drain, source, params))
        else:
            kept.append(line)

    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        model, _, gate, bulk, _, fixed = item
        fingers = groups[item]
        drain, source = fingers[0][0], fingers[0][1]
        sums = dict.fromkeys(SUMMED, 0.0)
        for finger_drain, _, params in fingers:
            swapped = finger_drain != drain
            sums["w"] += _value(params["w"])
            sums["ad"] += _value(params["as" if swapped else "ad"])
            sums["as"] += _value(params["ad" if swapped else "as"])
            sums["pd"] += _value(params["ps" if swapped else "pd"])
            sums["ps"] += _value(params["pd" if swapped else "ps"])
        name = f"XM{order.index(item)}"
        words = [name, drain, gate, source, bulk, model, f"w={sums['w']:.6g}", f"ng={len(fingers)}"]
        words += [f"{k}={sums[k]:.6g}" for k in ("ad", "as", "pd", "ps")]
        words += [f"{k}={v}" for k, v in fixed]
        out.append(" ".join(words))
    return out, len(order), sum(len(f) for f in groups.values()), dropped


def main():
    parser = argparse.ArgumentParser(description="merge the fingers of a Magic extraction")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    args = parser.parse_args()
    lines, devices, fingers, dropped = merge(args.extracted.read_text())
    if not lines or not lines[0].startswith("*"):
        raise SystemExit(f"error: {args.extracted} does not start with a title line")
    lines[0] += ", fingers merged by tools/merge_fingers.py"
    args.merged.parent.mkdir(parents=True, exist_ok=True)
    args.merged.write_text("\n".join(lines) + "\n")
    print(f"{args.merged}: {fingers} fingers merged into {devices} devices, {dropped} shorted dummies left out")


if __name__ == "__main__":
    main()
