"""Joins the series res_xhigh_po stripes and the parallel MOS fingers of an extracted netlist.

Every kit device is a subcircuit whose cost is paid at each time step, as in the schematic, which lists
one instance per resistor and m for parallel transistors. One resistor instance of the summed length has
the body mismatch of its series stripes; the joint heads are kept as extra length, from the kit model's
head and body resistance at its nominal temperature. Fingers of one size on the same nets become one
instance with m, their junction areas averaged. Couplings under 1 fF are moved to ground. Each device
then takes the hierarchical name of its schematic twin (xamp.xm1), so that testbenches probe and alter
it by the same name in either view.
"""
import re
import sys
from pathlib import Path

from nitstay.netlist import logical_lines

RESISTOR = re.compile(r"sky130_fd_pr__res_xhigh_po_(\d)p(\d\d)$")
LENGTH = re.compile(r"^l=([0-9.eE+-]+)$")
MOS = re.compile(r"sky130_fd_pr__[np]fet_")
GROUND = "VSS"
SMALL_COUPLING = 1e-15


def joint_length(width):
    """Body length that the two heads of one joint add, in um."""
    effective = width - 0.056 - 0.0672 * max(0.69 - width, 0.0)
    head = 188.2 / (effective + 1.41)
    per_um = 2000.0 / effective
    return 2 * head / per_um - 0.0592


def read(lines):
    """Subcircuit header, elements and ends line, with comments dropped and continuations joined."""
    joined = logical_lines("".join(lines))
    header = [i for i, line in enumerate(joined) if line.lower().startswith(".subckt")]
    ends = [i for i, line in enumerate(joined) if line.lower().startswith(".ends")]
    if len(header) != 1 or len(ends) != 1 or ends[0] < header[0]:
        raise ValueError("expected exactly one subcircuit")
    return joined[:header[0] + 1], joined[header[0] + 1:ends[0]], joined[ends[0]:]


def merge(lines):
    before, body, after = read(lines)
    ports = set(before[-1].split()[2:])

    resistors, others, capacitors = {}, [], []
    for line in body:
        fields = line.split()
        name = fields[0]
        if name[0] in "Xx" and len(fields) == 6 and RESISTOR.match(fields[4]):
            match = LENGTH.match(fields[5])
            if not match:
                raise ValueError(f"resistor without a length: {line}")
            resistors[name] = {"ends": fields[1:3], "body": fields[3], "model": fields[4],
                               "l": float(match.group(1))}
        elif name[0] in "Cc":
            if len(fields) != 4:
                raise ValueError(f"unreadable capacitor: {line}")
            capacitors.append(fields)
        elif name[0] in "Xx":
            others.append(fields)
        else:
            raise ValueError(f"unexpected element: {line}")

    # nets that join exactly two stripes of one width and nothing else
    uses = {}
    for name, resistor in resistors.items():
        for net in resistor["ends"]:
            uses.setdefault(net, []).append(name)
    busy = set(ports)
    for fields in others:
        busy.update(fields[1:-1])
    for resistor in resistors.values():
        busy.add(resistor["body"])
    inner = {net for net, names in uses.items() if len(names) == 2 and net not in busy
             and len({resistors[n]["model"] for n in names}) == 1}

    # walk each chain from an outer end
    done, chains = set(), []
    for name, resistor in resistors.items():
        if name in done or all(net in inner for net in resistor["ends"]):
            continue
        start = resistor["ends"][0] if resistor["ends"][0] not in inner else resistor["ends"][1]
        chain, nets, net, current = [], [], start, name
        while True:
            chain.append(current)
            done.add(current)
            ends = resistors[current]["ends"]
            net = ends[1] if ends[0] == net else ends[0]
            if net not in inner:
                break
            nets.append(net)
            current = next(n for n in uses[net] if n != current)
        chains.append((chain, start, net, nets))
    if len(done) != len(resistors):
        raise ValueError("a resistor loop has no outer end")

    # one instance per chain, inner capacitance moved to the nearer end
    moved, output = {}, ["* extracted, series stripes and parallel fingers joined by nitstay.merge"] + before
    for chain, start, end, nets in chains:
        first = resistors[chain[0]]
        match = RESISTOR.match(first["model"])
        width = int(match.group(1)) + int(match.group(2)) / 100
        length = sum(resistors[n]["l"] for n in chain) + (len(chain) - 1) * joint_length(width)
        output.append(f"{chain[0]} {start} {end} {first['body']} {first['model']} l={length:.4f}")
        for i, net in enumerate(nets):
            moved[net] = start if i < len(nets) / 2 else end
    output.extend(fingers(others))
    totals = {}
    for name, a, b, value in capacitors:
        a, b = moved.get(a, a), moved.get(b, b)
        if a != b:
            key = tuple(sorted((a, b)))
            totals[key] = totals.get(key, 0.0) + float(value)

    # couplings under 1 fF go to ground on both nets, which keeps each net's total and takes
    # a twelfth off every transient, because each coupling fills the matrix
    grounded = {}
    for (a, b), value in totals.items():
        if value < SMALL_COUPLING and GROUND not in (a, b):
            for net in (a, b):
                key = tuple(sorted((net, GROUND)))
                grounded[key] = grounded.get(key, 0.0) + value
        else:
            grounded[(a, b)] = grounded.get((a, b), 0.0) + value
    for i, ((a, b), value) in enumerate(sorted(grounded.items())):
        output.append(f"Cw{i} {a} {b} {value:.6g}")
    return output + after


def fingers(elements):
    """Parallel MOS fingers of one size as one instance with m; other elements unchanged."""
    groups, lines = {}, []
    for fields in elements:
        if len(fields) < 6 or not MOS.match(fields[5]):
            lines.append(" ".join(fields))
            continue
        drain, gate, source, body = fields[1:5]
        values = dict(item.split("=", 1) for item in fields[6:])
        if "m" in values or not {"w", "l"} <= set(values):
            raise ValueError(f"unexpected transistor: {' '.join(fields)}")
        key = (fields[5], gate, body, frozenset((drain, source)), values["w"], values["l"])
        if key not in groups:
            groups[key] = []
            lines.append(key)
        groups[key].append((fields, values))
    output = []
    for line in lines:
        if isinstance(line, str):
            output.append(line)
            continue
        members = groups[line]
        fields, values = members[0]
        count = len(members)
        merged = []
        for name in values:
            if name in ("w", "l"):
                merged.append(f"{name}={values[name]}")
            else:
                merged.append(f"{name}={sum(float(v[name]) for _, v in members) / count:.6g}")
        if count > 1:
            merged.append(f"m={count}")
        output.append(" ".join(fields[:6] + merged))
    return output


def subcircuits(path, found=None):
    """Subcircuit definitions of a SPICE file and the files it includes, by lower-case name."""
    found = {} if found is None else found
    current = None
    for line in logical_lines(Path(path).read_text()):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".include":
            subcircuits(Path(path).parent / fields[1].strip("'\""), found)
        elif keyword == ".subckt":
            current = found[fields[1].lower()] = {"ports": [p.lower() for p in fields[2:]], "elements": []}
        elif keyword == ".ends":
            current = None
        elif current is not None:
            current["elements"].append(fields)
    return found


def leaves(definitions, cell):
    """Kit devices of a cell, flattened: (path, model, nets, parameters), nets named as Magic names them."""
    result = []

    def walk(name, prefix, mapping):
        for fields in definitions[name]["elements"]:
            instance = fields[0].lower()
            if instance[0] != "x":
                raise ValueError(f"unexpected element in the schematic: {' '.join(fields)}")
            split = next(i for i, f in enumerate(fields) if "=" in f) if any("=" in f for f in fields) else len(fields)
            model = fields[split - 1].lower()
            nets = [mapping.get(n.lower(), prefix.replace(".", "_") + n.lower()) for n in fields[1:split - 1]]
            parameters = dict(f.lower().split("=", 1) for f in fields[split:])
            if model in definitions:
                inner = dict(zip(definitions[model]["ports"], nets))
                walk(model, prefix + instance + ".", inner)
            else:
                result.append((prefix + instance, model, nets, parameters))

    ports = definitions[cell]["ports"]
    walk(cell, "", dict(zip(ports, ports)))
    return result


def device_key(model, nets, width=None):
    """What identifies a device by its connections, the same for schematic and extraction."""
    match = RESISTOR.match(model)
    if match:
        return ("res_xhigh_po", f"{int(match.group(1)) + int(match.group(2)) / 100:g}", frozenset(nets[:2]))
    if model == "sky130_fd_pr__res_xhigh_po":
        return ("res_xhigh_po", f"{float(width):g}", frozenset(nets[:2]))
    if MOS.match(model):
        return (model, nets[1], nets[3], frozenset((nets[0], nets[2])))
    return (model, tuple(nets))


def rename(lines, schematic, cell):
    """Gives each extracted device the name of its schematic twin where one is found."""
    names = {}
    for path, model, nets, parameters in leaves(subcircuits(schematic), cell):
        names.setdefault(device_key(model, nets, parameters.get("w")), []).append(path)
    output = []
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "Xx" and not line.startswith("*"):
            split = next((i for i, f in enumerate(fields) if "=" in f), len(fields))
            nets = [n.lower() for n in fields[1:split - 1]]
            key = device_key(fields[split - 1].lower(), nets)
            if names.get(key):
                fields[0] = names[key].pop(0)
                line = " ".join(fields)
        output.append(line)
    return output


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: python3 -m nitstay.merge EXTRACTED SCHEMATIC CELL OUTPUT")
    with open(sys.argv[1]) as source:
        lines = rename(merge(source.readlines()), sys.argv[2], sys.argv[3])
    with open(sys.argv[4], "w") as target:
        target.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
