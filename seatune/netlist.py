# ==============================================================================
# netlist.py  Flattened MOS devices of an ngspice run deck
# ==============================================================================

# Decks run this file by path from an ngspice backquote, so it imports
# nothing from the package.
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# ---- kit devices ---------------------------------------------------------------
# Each kit MOS is a subcircuit around one OSDI instance, which ngspice names
# n.<instance path>.<inner name>.
KIT_MOS = {
    "sg13_hv_nmos": ("nmos", "nsg13_hv_nmos"),
    "sg13_hv_pmos": ("pmos", "nsg13_hv_pmos"),
    "sg13_lv_nmos": ("nmos", "nsg13_lv_nmos"),
    "sg13_lv_pmos": ("pmos", "nsg13_lv_pmos"),
}
KIT_OTHER = {"rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim", "dantenna",
             "dpantenna", "ntap1", "ptap1", "sg13_hv_svaricap"}

# The conveyor core, in the order of the signal path
SIGNAL_CELLS = ("seatune_ta", "seatune_ccii", "seatune_camp")

SUFFIXES = [("meg", 1e6), ("mil", 25.4e-6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9),
            ("u", 1e-6), ("m", 1e-3), ("k", 1e3), ("g", 1e9), ("t", 1e12)]
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$")


@dataclass
class Device:
    path: str        # instance path, xdut.xcore.xta.xmpc
    cell: str        # subcircuit that holds it, "" at the top level
    name: str        # instance name within that cell
    polarity: str    # nmos or pmos
    model: str
    nodes: dict      # terminal (d, g, s, b) -> ngspice node
    nets: dict       # terminal -> net name within the cell
    w: float | None
    l: float | None

    @property
    def spice_name(self):
        return f"n.{self.path}.{KIT_MOS[self.model][1]}"

    @property
    def block(self):
        return self.cell or "top"


# ---- reading ---------------------------------------------------------------------

def spice_number(text):
    """SPICE number with scale suffix, None for an expression."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        return None
    value, suffix = float(match.group(1)), match.group(2)
    for name, scale in SUFFIXES:
        if suffix.startswith(name):
            return value * scale
    return value


def tokens(line):
    """Fields of a card, keeping {...} and '...' whole and name=value joined."""
    line = re.sub(r"\s*=\s*", "=", line)
    fields, current, depth, quoted = [], "", 0, False
    for char in line:
        if char == "'":
            quoted = not quoted
        elif char == "{" and not quoted:
            depth += 1
        elif char == "}" and not quoted:
            depth -= 1
        if char.isspace() and depth == 0 and not quoted:
            if current:
                fields.append(current)
            current = ""
        else:
            current += char
    if depth != 0 or quoted:
        raise ValueError(f"unbalanced braces or quotes in {line!r}")
    if current:
        fields.append(current)
    return fields


def cards(path, seen=None):
    """Cards of a deck and of its relative includes, continuations joined.

    The first line of the top file is the title. Absolute includes are the
    kit's and are not followed.
    """
    path = Path(path)
    lines = path.read_text().splitlines()
    if seen is None:
        seen, lines = set(), lines[1:]
    if path.resolve() in seen:
        raise ValueError(f"{path}: included twice")
    seen.add(path.resolve())

    joined = []
    for number, raw in enumerate(lines, start=1):
        line = re.split(r";|\s\$\s|\s\$$", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError(f"{path}: line {number}: continuation without a card")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    result, in_control = [], False
    for line in joined:
        lower = line.lower()
        if lower.startswith(".control"):
            in_control = True
        elif lower.startswith(".endc"):
            in_control = False
        elif in_control:
            continue
        elif lower.startswith(".include") or lower.startswith(".inc "):
            target = tokens(line)[1].strip("'\"")
            if not Path(target).is_absolute():
                result += cards(path.parent / target, seen)
        else:
            result.append(line)
    return result


def subcircuits(lines):
    """Subcircuit name -> (ports, element cards), and the top-level cards."""
    cells, top, current = {}, [], None
    for line in lines:
        fields = tokens(line.lower())
        keyword = fields[0]
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"nested .subckt {fields[1]} in {current}")
            if len(fields) < 2:
                raise ValueError("a .subckt card without a name")
            current = fields[1]
            if current in cells:
                raise ValueError(f"subcircuit {current} defined twice")
            ports = [field for field in fields[2:] if "=" not in field and field != "params:"]
            cells[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            current = None
        elif current is not None:
            cells[current][1].append(fields)
        else:
            top.append(fields)
    if current is not None:
        raise ValueError(f"subcircuit {current} has no .ends")
    return cells, top


# ---- flattening --------------------------------------------------------------------

def flatten(deck):
    """Every kit MOS device of a run deck, with its ngspice node names."""
    cells, top = subcircuits(cards(deck))
    devices = []
    walk(cells, [card for card in top if not card[0].startswith(".")],
         "", "", {}, devices, depth=0)
    if not devices:
        raise ValueError(f"{deck}: no MOS device")
    return devices


def node_name(prefix, mapping, net):
    if net in ("0", "gnd"):
        return "0"
    if net in mapping:
        return mapping[net]
    return f"{prefix}{net}"


def walk(cells, elements, prefix, cell, mapping, devices, depth):
    if depth > 20:
        raise ValueError("subcircuit nesting deeper than 20 levels")
    for fields in elements:
        if not fields[0].startswith("x"):
            continue
        positional = [field for field in fields if "=" not in field]
        if len(positional) < 3:
            raise ValueError(f"instance {fields[0]} has no nodes")
        name, nets, model = positional[0], positional[1:-1], positional[-1]
        path = f"{prefix}{name}"

        if model in cells:
            ports, body = cells[model]
            if len(ports) != len(nets):
                raise ValueError(f"{path}: {len(nets)} nodes for the "
                                 f"{len(ports)} ports of {model}")
            inner = {port: node_name(prefix, mapping, net) for port, net in zip(ports, nets)}
            walk(cells, body, f"{path}.", model, inner, devices, depth + 1)
        elif model in KIT_MOS:
            if len(nets) != 4:
                raise ValueError(f"{path}: {len(nets)} nodes on a MOS device")
            values = dict(field.split("=", 1) for field in fields if "=" in field)
            terminals = dict(zip("dgsb", nets))
            devices.append(Device(
                path=path, cell=cell, name=name, polarity=KIT_MOS[model][0],
                model=model,
                nodes={key: node_name(prefix, mapping, net) for key, net in terminals.items()},
                nets=terminals,
                w=spice_number(values.get("w", "")), l=spice_number(values.get("l", ""))))
        elif model not in KIT_OTHER:
            raise ValueError(f"{path}: unknown subcircuit or device {model}")


def cell_devices(path, cell):
    """The MOS devices of one subcircuit of a netlist file, with local net names."""
    cells, _ = subcircuits(cards(path))
    if cell not in cells:
        raise ValueError(f"{path}: no subcircuit {cell}")
    ports, body = cells[cell]
    devices = []
    walk({}, body, "", cell, {port: port for port in ports}, devices, depth=0)
    return devices


def under(devices, prefix):
    """Devices below one instance (xdut), all of them for an empty prefix."""
    if not prefix:
        return devices
    chosen = [device for device in devices if device.path.startswith(prefix.lower() + ".")]
    if not chosen:
        raise ValueError(f"no MOS device under {prefix}")
    return chosen


def nodes(devices):
    """Every terminal node of the devices, ground left out, in a fixed order."""
    found = {node for device in devices for node in device.nodes.values()}
    found.discard("0")
    return sorted(found)


# ---- command line -------------------------------------------------------------------

def main(argv=None):
    top = argparse.ArgumentParser(prog="python3 -m seatune.netlist")
    top.add_argument("what", choices=["devices", "nodes"])
    top.add_argument("deck")
    top.add_argument("--under", default="")
    args = top.parse_args(argv)
    try:
        chosen = under(flatten(args.deck), args.under)
    except (OSError, ValueError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1

    # One line, because an ngspice backquote reads only the first.
    if args.what == "devices":
        print(" ".join(device.spice_name for device in chosen))
    else:
        print(" ".join(nodes(chosen)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
