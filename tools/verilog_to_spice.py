import os
import re
import sys
from pathlib import Path

KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_VERILOG = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
TIES = {"1": ("sg13g2_tiehi", "L_HI"), "0": ("sg13g2_tielo", "L_LO")}

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
BIT = rf"{IDENTIFIER}\s*(?:\[\s*\d+\s*\])?"
CONSTANT = r"\d*'[bhdo][0-9a-fA-FxXzZ_]+"
PORT_DECLARATION = re.compile(rf"^\s*(input|output|inout)\s+(?:wire\s+)?(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?({IDENTIFIER})\s*;")
WIRE_DECLARATION = re.compile(rf"^\s*wire\s+(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?({IDENTIFIER})\s*;")
ASSIGN = re.compile(rf"^\s*assign\s+({BIT})\s*=\s*({BIT}|{CONSTANT})\s*;")
INSTANCE = re.compile(rf"^\s*({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)\s*;\s*$", re.S)
CONNECTION = re.compile(rf"\.({IDENTIFIER})\s*\(\s*([^()]*?)\s*\)")
KEYWORDS = {"input", "output", "inout", "wire", "assign", "module", "endmodule", "reg"}


class MappingError(RuntimeError):
    pass


def kit_pins(path):
    """Pin order of every subcircuit in the kit's SPICE, by cell name."""
    pins = {}
    lines = Path(path).read_text().splitlines()
    for number, line in enumerate(lines):
        if line.lower().startswith(".subckt"):
            words = line.split()
            following = number + 1
            while following < len(lines) and lines[following].startswith("+"):
                words += lines[following][1:].split()
                following += 1
            pins[words[1]] = words[2:]
    return pins


def kit_outputs(path):
    """Output pins of every cell in the kit's Verilog, by cell name."""
    outputs = {}
    for module, body in re.findall(r"\bmodule\s+(\w+)\s*\(.*?\)\s*;(.*?)\bendmodule\b", Path(path).read_text(), re.S):
        names = re.findall(r"^\s*output\s+([^;]+);", body, re.M)
        outputs[module] = {name.strip().upper() for group in names for name in group.split(",")}
    return outputs


def statements(text):
    """The module body split at semicolons, comments and attributes removed."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    return [part.strip() + ";" for part in text.split(";") if part.strip()]


def net_name(bit):
    """A SPICE node name for one Verilog bit: bus[3] becomes bus_3."""
    bit = re.sub(r"\s+", "", bit).lstrip("\\")
    bit = re.sub(r"\[(\d+)\]", r"_\1", bit)
    if not re.fullmatch(r"[\w$.]+", bit):
        raise MappingError(f"net {bit!r} has characters that a SPICE node name cannot hold")
    return bit.lower()


def constant_value(text):
    """0 or 1 for a one-bit Verilog constant; anything wider or unknown is refused."""
    match = re.fullmatch(r"(\d*)'([bhdo])([0-9a-fA-FxXzZ_]+)", text)
    if not match:
        return None
    width, digits = match[1], match[3].replace("_", "")
    if width not in ("", "1") and int(width) != 1:
        raise MappingError(f"constant {text} is wider than one bit")
    if digits.lower() in ("x", "z"):
        raise MappingError(f"constant {text} is unknown or floating, so it has no tie cell")
    value = int(digits, {"b": 2, "h": 16, "d": 10, "o": 8}[match[2]])
    if value not in (0, 1):
        raise MappingError(f"constant {text} does not fit one bit")
    return str(value)


def parse_module(text, top):
    """Ports, vector widths, aliases and cell instances of one flat module."""
    found = re.search(rf"\bmodule\s+{re.escape(top)}\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not found:
        raise MappingError(f"module {top} not found")
    port_order = [name.strip() for name in found[1].split(",") if name.strip()]
    widths, directions, aliases, instances = {}, {}, [], []

    for statement in statements(found[2]):
        if match := PORT_DECLARATION.match(statement):
            directions[match[4]] = match[1]
            widths[match[4]] = (int(match[2]), int(match[3])) if match[2] else None
        elif match := WIRE_DECLARATION.match(statement):
            widths.setdefault(match[3], (int(match[1]), int(match[2])) if match[1] else None)
        elif match := ASSIGN.match(statement):
            aliases.append((match[1], match[2]))
        elif (match := INSTANCE.match(statement)) and match[1] not in KEYWORDS:
            connections = dict(CONNECTION.findall(match[3]))
            leftover = CONNECTION.sub("", match[3]).replace(",", "").strip()
            if leftover:
                raise MappingError(f"instance {match[2]}: connections by position are not mapped ({leftover})")
            instances.append((match[1], match[2], connections))
        else:
            raise MappingError(f"statement not mapped: {statement[:80]}")

    for port in port_order:
        if port not in directions:
            raise MappingError(f"port {port} has no direction")
    return port_order, widths, directions, aliases, instances


def port_bits(port_order, widths):
    """Every port bit in header order, vectors from their left index."""
    bits = []
    for port in port_order:
        span = widths.get(port)
        if span is None:
            bits.append(port)
        else:
            step = -1 if span[0] > span[1] else 1
            bits += [f"{port}[{index}]" for index in range(span[0], span[1] + step, step)]
    return bits


def single_bit(text, widths):
    """Refuse a whole vector or a concatenation where one bit is meant."""
    text = text.strip()
    if text.startswith("{"):
        raise MappingError(f"concatenation {text} on a one-bit pin")
    if "[" not in text and widths.get(text.lstrip("\\")) is not None:
        raise MappingError(f"vector {text} on a one-bit pin")
    return text


def convert(text, top, kit, outputs):
    port_order, widths, directions, aliases, instances = parse_module(text, top)
    ports = [net_name(bit) for bit in port_bits(port_order, widths)]
    if len(set(ports)) != len(ports) or set(ports) & set(SUPPLIES.values()):
        raise MappingError(f"ports {ports} clash with each other or with the supplies")

    # nets joined by assign statements, a port name standing for the group
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    constants = {}
    for left, right in aliases:
        left = net_name(single_bit(left, widths))
        value = constant_value(right)
        if value is not None:
            constants.setdefault(find(left), set()).add(value)
            continue
        right = net_name(single_bit(right, widths))
        first, second = find(left), find(right)
        if first == second:
            continue
        if first in ports and second in ports:
            raise MappingError(f"ports {first} and {second} are joined by an assign, which needs a buffer cell")
        if first in ports:
            first, second = second, first
        parent[first] = second
        if first in constants:
            constants.setdefault(second, set()).update(constants.pop(first))

    lines = [f".subckt {top} {' '.join(ports + ['vdd', 'vss'])}"]
    ties = {}

    def tie(value):
        if value not in ties:
            cell, pin = TIES[value]
            if cell not in kit:
                raise MappingError(f"tie cell {cell} is not in the kit")
            ties[value] = f"tie_{'high' if value == '1' else 'low'}"
            order = [SUPPLIES.get(name, ties[value] if name == pin else None) for name in kit[cell]]
            if None in order:
                raise MappingError(f"tie cell {cell} has pins {kit[cell]} that cannot be mapped")
            lines.append(f"x{ties[value]} {' '.join(order)} {cell}")
        return ties[value]

    # nets held at a constant are driven by one tie cell each
    for net, values in constants.items():
        if len(values) > 1:
            raise MappingError(f"net {net} is assigned both 0 and 1")
        tied = tie(values.pop())
        if net in ports:
            raise MappingError(f"port {net} is a constant, which needs a buffer cell from a tie cell")
        parent[net] = tied

    unused = 0
    names = {f"x{tied}" for tied in ties.values()}
    for cell, instance, connections in instances:
        if cell not in kit:
            raise MappingError(f"instance {instance}: cell {cell} is not in the kit's SPICE")
        pins = {name.upper(): value for name, value in connections.items()}
        unknown = set(pins) - {pin.upper() for pin in kit[cell]}
        if unknown:
            raise MappingError(f"instance {instance}: {cell} has no pin {sorted(unknown)}")
        nodes = []
        for pin in kit[cell]:
            if pin.upper() in SUPPLIES:
                nodes.append(SUPPLIES[pin.upper()])
                continue
            value = pins.get(pin.upper())
            if value is None and pin.upper() not in outputs.get(cell, set()):
                raise MappingError(f"instance {instance}: input {pin} of {cell} is not connected")
            if not value:
                unused += 1
                nodes.append(f"unused_{unused}")
            elif (level := constant_value(value)) is not None:
                nodes.append(tie(level))
            else:
                nodes.append(find(net_name(single_bit(value, widths))))
        name = f"x{net_name(instance).strip('_')}"
        if name in names:
            raise MappingError(f"instance {instance} maps to {name}, which is taken")
        names.add(name)
        lines.append(f"{name} {' '.join(nodes)} {cell}")

    if not instances and not ties:
        raise MappingError(f"module {top} has no cells")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: verilog_to_spice.py NETLIST.v TOP")
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    try:
        text = Path(arguments[0]).read_text()
        sys.stdout.write(convert(text, arguments[1], kit_pins(root / KIT_SPICE), kit_outputs(root / KIT_VERILOG)))
    except (MappingError, OSError) as error:
        sys.exit(f"verilog_to_spice: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
