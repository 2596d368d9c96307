import re

# terminal of the well or body, counted from zero among each device's nodes
BODY_TERMINAL = {
    "sg13_hv_nmos": 3,
    "sg13_hv_pmos": 3,
    "sg13_lv_nmos": 3,
    "sg13_lv_pmos": 3,
    "rhigh": 2,
    "rppd": 2,
    "rsil": 2,
}
GROUND = {"0", "gnd"}


class NetlistError(ValueError):
    pass


def statements(text):
    """Lines of a SPICE netlist, lower case, with continuations joined and comments dropped."""
    joined = []
    for line in text.lower().splitlines():
        line = line.split(";")[0].split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError("a continuation line opens the netlist")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line.strip())
    return joined


def subcircuits(*texts):
    """Ports and instance lines of each subcircuit in the netlists, by name."""
    found, current = {}, None
    for text in texts:
        for line in statements(text):
            words = line.split()
            if words[0] == ".subckt":
                current = words[1]
                ports = [word for word in words[2:] if "=" not in word]
                found[current] = (ports, [])
            elif words[0] == ".ends":
                current = None
            elif current is not None and words[0][0] in "xmr":
                found[current][1].append(words)
    return found


def terminals(words):
    """The nodes and the model or subcircuit of one instance line."""
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise NetlistError(f"instance {words[0]} names no model")
    return plain[:-1], plain[-1]


def body_nodes(cells, top, instance, nodes):
    """Names in the bench of every well and body node below one instance of subcircuit top.

    nodes are the bench's nodes on top's ports; inner nodes are named instance.path.node, as ngspice
    names them, and ground as 0.
    """
    if top not in cells:
        raise NetlistError(f"no subcircuit {top}")
    ports, lines = cells[top]
    if len(ports) != len(nodes):
        raise NetlistError(f"{instance} gives {len(nodes)} nodes to the {len(ports)} ports of {top}")
    outer = dict(zip(ports, nodes))

    def name(node):
        named = outer.get(node, f"{instance}.{node}")
        return "0" if named in GROUND else named

    found = set()
    for words in lines:
        inner, model = terminals(words)
        if model in BODY_TERMINAL:
            if len(inner) <= BODY_TERMINAL[model]:
                raise NetlistError(f"{instance}.{words[0]} has no body node")
            found.add(name(inner[BODY_TERMINAL[model]]))
        elif model in cells:
            found |= body_nodes(cells, model, f"{instance}.{words[0]}", [name(node) for node in inner])
    return found


def lowest(lows):
    """The lowest of the measured minima, by node, and its node; a missing or empty set fails."""
    if not lows:
        raise NetlistError("no well or body node was measured")
    node = min(lows, key=lows.get)
    return node, lows[node]


def figure_name(node):
    """A figure name for the lowest voltage of one node, in the words that a 'name = number' line allows."""
    return "well_min_" + re.sub(r"\W+", "_", node).strip("_") + "_v"
