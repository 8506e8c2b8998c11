"""The drawn replica chains, cut out of the extracted array so that the dll decks lock what the array holds."""

from equations import ModelError

CHAINS = {"slow": ("rep_s", "_s"), "fast": ("rep_f", "_f")}
SHARED = {"vdd", "vss"}


def subcircuit(text, name="array"):
    """Lines of one .subckt of a netlist, its port line first."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        if inside:
            if line.startswith("+"):
                raise ModelError("the extracted array continues a line, which the replica cut does not read")
            lines.append(line)
            if words[0].lower() == ".ends":
                return lines
    raise ModelError(f"the netlist holds no complete subcircuit {name}")


def replica(text, line):
    """A subcircuit replica_LINE_drawn (in_p in_n ref dly vbn vbp vdd vss) of one drawn replica chain.

    Devices are kept whose nets are all the chain's own, its ports, its bias or the supplies. A wiring
    capacitor from the chain to any other net goes to vss, since every such net (a line or the other
    chain's straps) is either at rest or a supply in the dll deck.
    """
    prefix, suffix = CHAINS[line]
    ports = {f"{prefix}_in_p": "in_p", f"{prefix}_in_n": "in_n", f"{prefix}_ref": "ref", f"{prefix}_dly": "dly",
             f"vbn{suffix}": "vbn", f"vbp{suffix}": "vbp"}
    own = f"x{prefix}_"

    def mine(net):
        return net.startswith(own) or net in ports

    def rename(net):
        return ports.get(net, net)

    kept, devices, capacitors = [], 0, 0
    for entry in subcircuit(text)[1:-1]:
        words = entry.split()
        kind = words[0][0].upper()
        if kind == "X":
            nets = words[1:5]
            if not any(net.startswith(own) for net in nets):
                continue
            strangers = [net for net in nets if not (mine(net) or net in SHARED)]
            if strangers:
                raise ModelError(f"device {words[0]} of the {line} replica also reaches {strangers[0]}")
            kept.append(" ".join([words[0]] + [rename(net) for net in nets] + words[5:]))
            devices += 1
        elif kind == "C":
            first, second = words[1], words[2]
            signals = [net for net in (first, second) if net.startswith(own) or (net in ports and "_" in ports[net])]
            if not signals:
                continue
            first = rename(first) if mine(first) or first in SHARED else "vss"
            second = rename(second) if mine(second) or second in SHARED else "vss"
            if first == second:
                continue
            kept.append(" ".join([words[0], first, second, words[3]]))
            capacitors += 1
    if devices == 0:
        raise ModelError(f"the extracted array holds no {line} replica device")
    head = f".subckt replica_{line}_drawn in_p in_n ref dly vbn vbp vdd vss"
    return "\n".join([head, *kept, ".ends"]) + "\n", devices, capacitors
