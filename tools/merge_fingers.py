"""Merges the fingers of each transistor in an extracted netlist into one multi-finger device.

  python3 tools/merge_fingers.py EXTRACTED MERGED

Magic writes every finger as a device of its own, which doubles the transistors that ngspice evaluates
at each time point against the schematic's ng=2 devices. Fingers in parallel (same gate, bulk, length and
the same pair of diffusion nets) become one device with the summed width, areas and perimeters and the
finger count as ng. Every other line, the coupling capacitors among them, is copied unchanged.
"""

import re
import sys
from pathlib import Path

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{text} is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def device(line, number_of_line):
    """(name, drain, gate, source, bulk, model, parameters) of a transistor line, or None for any other line."""
    words = line.split()
    if not words or not words[0].upper().startswith("X") or len(words) < 6 or words[5] not in MODELS:
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"line {number_of_line}: '{word}' is not a parameter")
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"line {number_of_line}: a transistor without {key}")
    return words[0], words[1], words[2], words[3], words[4], words[5], parameters


def merge(text):
    """The netlist with parallel fingers merged, and the number of transistors before and after."""
    groups, order, lines = {}, [], []
    count = 0
    for number_of_line, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            raise NetlistError(f"line {number_of_line}: continuation lines are not read")
        found = device(line, number_of_line)
        if found is None:
            lines.append(line)
            continue
        count += 1
        name, drain, gate, source, bulk, model, parameters = found
        others = {key: value for key, value in parameters.items() if key not in SUMMED + ("ng",)}
        key = (model, gate, bulk, frozenset((drain, source)), tuple(sorted(others.items())))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "model": model, "gate": gate,
                           "bulk": bulk, "others": others, "sums": dict.fromkeys(SUMMED, 0.0), "ng": 0}
            order.append(key)
            lines.append(key)
        group = groups[key]
        flipped = drain != group["drain"]
        for field in SUMMED:
            mirror = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(field, field) if flipped else field
            if mirror in parameters:
                group["sums"][field] += number(parameters[mirror])
        group["ng"] += int(number(parameters.get("ng", "1")))
    out = []
    for line in lines:
        if not isinstance(line, tuple):
            out.append(line)
            continue
        group = groups[line]
        words = [group["name"], group["drain"], group["gate"], group["source"], group["bulk"], group["model"]]
        words += [f"{field}={group['sums'][field]:.6g}" for field in SUMMED if group["sums"][field] > 0]
        words.append(f"ng={group['ng']}")
        words += [f"{key}={value}" for key, value in group["others"].items()]
        out.append(" ".join(words))
    return "\n".join(out) + "\n", count, len(order)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        if not source.is_file():
            raise NetlistError(f"{source} is missing")
        text, before, after = merge(source.read_text())
        if before == 0:
            raise NetlistError(f"{source} holds no transistor")
    except NetlistError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    target.write_text(text)
    print(f"merge_fingers: {before} fingers into {after} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
