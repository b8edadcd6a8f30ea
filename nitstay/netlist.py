import sys
from pathlib import Path

# node count and the terminals that carry current by themselves; a gate, a body, a
# resistor's substrate terminal or a capacitor plate alone leaves a net set by leakage
DEVICES = {
    "sky130_fd_pr__pfet_g5v0d10v5": (4, (0, 2)),
    "sky130_fd_pr__nfet_g5v0d10v5": (4, (0, 2)),
    "sky130_fd_pr__nfet_05v0_nvt": (4, (0, 2)),
    "sky130_fd_pr__res_xhigh_po": (3, (0, 1)),
    "sky130_fd_pr__pnp_05v5_W3p40L3p40": (3, (0, 1, 2)),
    "sky130_fd_pr__pnp_05v5_W0p68L0p68": (3, (0, 1, 2)),
    "sky130_fd_pr__cap_mim_m3_1": (2, ()),
}
DEVICES = {name.lower(): kind for name, kind in DEVICES.items()}


class Subcircuit:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.instances = []


def logical_lines(text):
    """Lines with comments removed and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse(text):
    """Subcircuits of a SPICE text, keyed by lower-case name."""
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        words = line.lower().split()
        keyword = words[0]
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"nested .subckt {words[1]} inside {current.name}")
            if len(words) < 2:
                raise ValueError(f"unnamed subcircuit: {line!r}")
            current = Subcircuit(words[1], [word for word in words[2:] if "=" not in word])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            subcircuits[current.name] = current
            current = None
        elif keyword.startswith("."):
            continue
        elif current is None:
            continue
        elif keyword[0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise ValueError(f"{current.name}: instance without nodes: {line!r}")
            current.instances.append((words[0], nodes[-1], nodes[:-1]))
        elif keyword[0] in "rc":
            if len(words) < 4:
                raise ValueError(f"{current.name}: element without two nodes and a value: {line!r}")
            current.instances.append((words[0], keyword[0], words[1:3]))
        else:
            raise ValueError(f"{current.name}: element {words[0]} is not expected in a cell")
    if current is not None:
        raise ValueError(f"subcircuit {current.name} has no .ends")
    return subcircuits


def conducting_ports(name, subcircuits, memo):
    """Indices of a subcircuit's ports that reach a conducting terminal inside it."""
    if name in memo:
        if memo[name] is None:
            raise ValueError(f"subcircuit {name} instantiates itself")
        return memo[name]
    memo[name] = None
    anchored = anchored_nets(subcircuits[name], subcircuits, memo)
    memo[name] = {index for index, port in enumerate(subcircuits[name].ports) if port in anchored}
    return memo[name]


def terminals(model, nodes, subcircuits, memo):
    if model == "r":
        return (0, 1)
    if model == "c":
        return ()
    if model in DEVICES:
        expected, conducting = DEVICES[model]
        if len(nodes) != expected:
            raise ValueError(f"{model} takes {expected} nodes, got {len(nodes)}")
        return conducting
    if model in subcircuits:
        if len(nodes) != len(subcircuits[model].ports):
            raise ValueError(f"{model} has {len(subcircuits[model].ports)} ports, got {len(nodes)} nodes")
        return conducting_ports(model, subcircuits, memo)
    raise ValueError(f"unknown device or subcircuit {model}")


def anchored_nets(subcircuit, subcircuits, memo):
    anchored = set()
    for _, model, nodes in subcircuit.instances:
        anchored.update(nodes[index] for index in terminals(model, nodes, subcircuits, memo))
    return anchored


def floating_nets(subcircuits):
    """Nets of each subcircuit that touch no conducting terminal and are not ports."""
    memo = {}
    found = {}
    for name, subcircuit in subcircuits.items():
        anchored = anchored_nets(subcircuit, subcircuits, memo)
        nets = {node for _, _, nodes in subcircuit.instances for node in nodes}
        loose = sorted(nets - anchored - set(subcircuit.ports) - {"0"})
        if loose:
            found[name] = loose
    return found


def main(paths):
    subcircuits = {}
    for path in paths:
        for name, subcircuit in parse(Path(path).read_text()).items():
            if name in subcircuits:
                raise ValueError(f"subcircuit {name} is defined twice")
            subcircuits[name] = subcircuit
    if not subcircuits:
        raise ValueError("no subcircuit found")
    found = floating_nets(subcircuits)
    for name, nets in found.items():
        print(f"{name}: floating {' '.join(nets)}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
