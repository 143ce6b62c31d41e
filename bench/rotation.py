"""Netlist check that relabelling phase j as phase j + 1 maps a circuit onto itself."""

import re

import networkx as nx

import characterise
import common
import measure
import mismatch

TRANSISTOR_SIZES = ("l", "nfin", "m")


class NetlistError(common.BenchError):
    pass


def number(text):
    try:
        return characterise.spice_number(text)
    except measure.MeasureError as error:
        raise NetlistError(str(error)) from None


def parameters(words, line):
    values = {}
    for word in words:
        if word.count("=") != 1:
            raise NetlistError(f"unparsed word {word!r} in: {line}")
        name, value = word.split("=")
        values[name.lower()] = value.lower()
    return values


def device(line):
    """Kind, size label and terminals (net, role) of one element line; drain and source share a role."""
    words = line.replace("(", " ").replace(")", " ").split()
    letter = words[0][0].lower()
    if letter in "nm":
        if len(words) < 6:
            raise NetlistError(f"transistor without four nets and a model: {line}")
        sizes = parameters(words[6:], line)
        unknown = set(sizes) - set(TRANSISTOR_SIZES)
        if unknown:
            raise NetlistError(f"transistor parameter {', '.join(sorted(unknown))} is not compared: {line}")
        size = " ".join(f"{name}={number(sizes.get(name, '1')):.6g}" for name in TRANSISTOR_SIZES if name in sizes or name == "m")
        drain, gate, source, bulk = words[1:5]
        return f"{words[5].lower()} {size}", [(drain, "sd"), (gate, "g"), (source, "sd"), (bulk, "b")]
    if letter in "cr":
        if len(words) < 4:
            raise NetlistError(f"two-terminal element without a value: {line}")
        extra = parameters(words[4:], line)
        if set(extra) - {"m"}:
            raise NetlistError(f"element parameter is not compared: {line}")
        value = words[3].lower().replace(" ", "")
        return f"{letter} {value} m={number(extra.get('m', '1')):.6g}", [(words[1], "end"), (words[2], "end")]
    raise NetlistError(f"element {words[0]} is not a transistor, capacitor, resistor or instance: {line}")


def flatten(text, top, cut=None):
    """Devices of subcircuit top as (path, label, [(net, role)]), with nets named from the top.

    cut maps a subcircuit name to pins whose net is replaced by a fresh net of its own at every instance."""
    cut = {name.lower(): {pin.lower() for pin in pins} for name, pins in (cut or {}).items()}
    cells, _ = mismatch.subcircuits(text)
    top = top.lower()
    if top not in cells:
        raise NetlistError(f"no subcircuit {top}")

    def ports(cell):
        words = cells[cell].header.split()[2:]
        return [word.lower() for word in words if "=" not in word]

    devices = []

    def walk(cell, prefix, nets, stack):
        if cell in stack:
            raise NetlistError(f"subcircuit {cell} instances itself")
        for line in cells[cell].body:
            word = line.split()[0]
            if word.startswith("."):
                raise NetlistError(f"control line inside subcircuit {cell}: {line}")
            path = prefix + word.lower()
            if word[0].lower() == "x":
                child = mismatch.instance_cell(line)
                if child not in cells:
                    raise NetlistError(f"subcircuit {child} of {path} is not defined")
                actual = [w.lower() for w in line.split()[1:] if "=" not in w][:-1]
                formal = ports(child)
                if len(actual) != len(formal):
                    raise NetlistError(f"{path}: {len(actual)} nets for the {len(formal)} ports of {child}")
                inner = {}
                for pin, net in zip(formal, actual):
                    if pin in cut.get(child, ()):
                        inner[pin] = f"{path}/{pin}:cut"
                    else:
                        inner[pin] = nets.get(net, f"{prefix}{net}")
                walk(child, path + ".", inner, stack | {cell})
                continue
            label, terminals = device(line)
            devices.append((path, label, [(nets.get(net.lower(), prefix + net.lower()), role) for net, role in terminals]))

    top_ports = ports(top)
    walk(top, "", {port: port for port in top_ports}, frozenset())
    if not devices:
        raise NetlistError(f"subcircuit {top} holds no device")
    return top_ports, devices


def graph(devices, names):
    """Device, terminal and net nodes; a net that names a pin carries that name, every other net is unnamed."""
    circuit = nx.Graph()
    for path, label, terminals in devices:
        circuit.add_node(("device", path), label=label)
        for index, (net, role) in enumerate(terminals):
            terminal = ("terminal", path, index)
            circuit.add_node(terminal, label=role)
            circuit.add_node(("net", net), label=f"pin {names[net]}" if net in names else "net")
            circuit.add_edge(("device", path), terminal)
            circuit.add_edge(terminal, ("net", net))
    return circuit


def phase_pins(ports, prefix="p"):
    found = sorted((int(m.group(1)), port) for port in ports if (m := re.fullmatch(rf"{prefix}(\d+)", port)))
    if not found or [index for index, _ in found] != list(range(len(found))):
        raise NetlistError(f"the ports hold no phases {prefix}0 to {prefix}N in order")
    return [port for _, port in found]


def refine(first, second):
    """Stable colour refinement of both graphs side by side, so that a colour means the same in each.

    An isomorphism keeps every stable colour, so matching on them prunes the search without changing its answer."""
    union = nx.disjoint_union(first, second)
    colour = {node: union.nodes[node]["label"] for node in union}
    classes = len(set(colour.values()))
    while True:
        signature = {node: (colour[node], tuple(sorted(colour[other] for other in union[node]))) for node in union}
        names = {value: index for index, value in enumerate(sorted(set(signature.values()), key=repr))}
        colour = {node: names[signature[node]] for node in union}
        if len(names) == classes:
            break
        classes = len(names)
    size = first.number_of_nodes()
    for node, value in colour.items():
        union.nodes[node]["colour"] = value
    return union.subgraph(range(size)), union.subgraph(range(size, union.number_of_nodes()))


def rotation_check(text, top, cut=None, prefix="p"):
    """True when the circuit with phase pin j renamed j + 1 (mod the phase count), every pin held, is the circuit."""
    ports, devices = flatten(text, top, cut)
    phases = phase_pins(ports, prefix)
    same = {port: port for port in ports}
    turned = dict(same)
    for index, port in enumerate(phases):
        turned[port] = phases[(index + 1) % len(phases)]
    original, rotated = refine(graph(devices, same), graph(devices, turned))
    histogram = [sorted(part.nodes[node]["colour"] for node in part) for part in (original, rotated)]
    if histogram[0] != histogram[1]:
        return False

    # refinement usually leaves every node a colour of its own; the one map it allows is then checked edge by edge,
    # where the general search took 25 s on the mux
    colours = {original.nodes[node]["colour"]: node for node in original}
    if len(colours) == original.number_of_nodes():
        image = {colours[rotated.nodes[node]["colour"]]: node for node in rotated}
        return original.number_of_edges() == rotated.number_of_edges() and all(
            rotated.has_edge(image[first], image[second]) for first, second in original.edges)
    return nx.vf2pp_is_isomorphic(original, rotated, node_label="colour")
