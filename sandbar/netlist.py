import re

from sandbar.waveform import MeasureError


def element_nodes(line):
    """Nodes of an element line: the words after its name and before its model or value, parameters left out."""
    if line.lstrip().startswith(("*", ".")) or not line.strip():
        return []
    words = [word for word in line.split() if "=" not in word]
    return [word.lower() for word in words[1:-1]]


def with_nodes(line, nodes):
    """The element line with its nodes replaced, name, model and parameters kept."""
    words = line.split()
    return " ".join([words[0], *nodes, *words[len(nodes) + 1:]])


def flatten(body, instance, ports, inner):
    """The body with one subcircuit instance expanded in place.

    Inner nets become INSTANCE_NET, as the layout extraction names the nets of a flattened child, and
    inner elements keep their type letter with the instance's name after it.
    """
    found = False
    lines = []
    for line in body:
        words = line.split()
        if not words or words[0].lower() != instance.lower():
            lines.append(line)
            continue
        nodes = element_nodes(line)
        if len(nodes) != len(ports):
            raise MeasureError(f"{words[0]} has {len(nodes)} nodes, its subcircuit has {len(ports)}")
        found = True
        prefix = instance.lower()
        mapping = dict(zip((port.lower() for port in ports), nodes))
        for element in inner:
            inner_nodes = element_nodes(element)
            if not inner_nodes:
                continue
            renamed = [mapping.get(node, node if node == "0" else f"{prefix}_{node}") for node in inner_nodes]
            name = element.split()[0]
            lines.append(with_nodes(f"{name[0]}{prefix}_{name[1:]} " + " ".join(element.split()[1:]), renamed))
    if not found:
        raise MeasureError(f"no instance {instance} to flatten")
    return lines


def split_outputs(body, outputs, prefix, fixed, sense):
    """Move an amplifier's driving elements off its output nets, found by net name in a flat netlist.

    An element on an output net belongs to the amplifier when every other node it touches is one of the
    amplifier's inner nets (named PREFIX_...) or a supply or bias net in fixed; those elements move to
    OUTPUT_drive. Elements that join an output to a common-mode sense net stay on the output net with
    the load, so the common-mode loop is broken too. The sense nets are named, because an extracted
    netlist couples each output to the other side's inner nets as well.
    Returns the new lines and the number of elements moved from each output.
    """
    outputs = [net.lower() for net in outputs]
    fixed = {net.lower() for net in fixed}
    sense = {net.lower() for net in sense}
    prefix = prefix.lower() + "_"
    nets = {node for line in body for node in element_nodes(line)}
    missing = sorted((set(outputs) | sense) - nets)
    if missing:
        raise MeasureError(f"no net {', '.join(missing)} in the netlist")

    lines, moved, sensing = [], {net: 0 for net in outputs}, {net: 0 for net in outputs}
    for line in body:
        nodes = element_nodes(line)
        touched = [net for net in outputs if net in nodes]
        if len(touched) == 1:
            net = touched[0]
            others = [node for node in nodes if node != net]
            if set(others) & sense:
                sensing[net] += 1
            elif all(node.startswith(prefix) or node in fixed for node in others):
                line = with_nodes(line, [f"{net}_drive" if node == net else node for node in nodes])
                moved[net] += 1
        lines.append(line)
    for net in outputs:
        if moved[net] == 0:
            raise MeasureError(f"no element of the amplifier drives {net}")
        if sensing[net] == 0:
            raise MeasureError(f"no sense element joins {net} to {', '.join(sorted(sense))}")
    return lines, moved


def subcircuit(text, name):
    """Ports and body lines of a subcircuit in a netlist text."""
    match = re.search(rf"(?ims)^\s*\.subckt\s+{name}\s.*?^\s*\.ends\b[^\n]*", text)
    if not match:
        raise MeasureError(f"no subcircuit {name} in the netlist")
    lines = []
    for line in match[0].lstrip().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines[0].split()[2:], lines[1:-1]
