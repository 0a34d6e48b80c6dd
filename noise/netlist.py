import collections
import re

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
RESISTORS = ("rppd", "rhigh", "rsil")
GROUPS = ("mirror chain", "band DAC", "V-to-I", "ring stages")


class Subcircuit:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.instances = {}

    def mos(self):
        """Transistor instances as name: (drain, gate, source, bulk, model)."""
        return {name: (*nodes[:4], model) for name, (nodes, model) in self.instances.items() if model in MOS}


def parse(text):
    """Subcircuits of a SPICE netlist with their x instances; continuation lines are joined."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    circuits, current = {}, None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            current = Subcircuit(words[1], [word for word in words[2:] if "=" not in word])
            circuits[current.name] = current
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise ValueError(f"instance line '{line}' names no subcircuit")
            current.instances[words[0]] = (positional[:-1], positional[-1])
    if not circuits:
        raise ValueError("the netlist holds no subcircuit")
    return circuits


def device(path, model):
    """ngspice's name of the transistor inside a kit device instance at a hierarchical path."""
    return f"n.{path}.n{model}"


def stage_node(vco, port="ph0", gates=("ps", "ns")):
    """The ring node that drives a tap: followed back from the tap through single-input buffers until its
    drivers draw their current through a device whose gate is a stage mirror gate."""
    transistors = vco.mos()
    starving = {end for drain, gate, source, bulk, model in transistors.values() if gate in gates
                for end in (drain, source)} - set(vco.ports[:2]) - set(gates)
    net = port
    for _ in range(8):
        drivers = [t for t in transistors.values() if net in (t[0], t[2])]
        if not drivers:
            raise ValueError(f"nothing drives {net} in {vco.name}")
        others = {t[2] if t[0] == net else t[0] for t in drivers}
        if others & starving:
            return net
        inputs = {t[1] for t in drivers}
        if len(inputs) != 1:
            raise ValueError(f"{net} in {vco.name} is driven from {sorted(inputs)}, not from one buffer input")
        net = inputs.pop()
    raise ValueError(f"no ring stage found behind {port} in {vco.name}")


def ring_nodes(vco, gates=("ps", "ns"), prefix="ph"):
    """The stage nodes behind every tap port (ph0, ph1, ...), as a set."""
    taps = [port for port in vco.ports if re.fullmatch(rf"{prefix}\d+", port)]
    if not taps:
        raise ValueError(f"{vco.name} has no port named {prefix} and a number")
    return {stage_node(vco, tap, gates) for tap in taps}


def stage_devices(vco, node, gates=("ps", "ns")):
    """Transistors with a channel terminal on the stage node, and the starving devices that feed them,
    as (switching devices, starving devices with the net that they feed first).

    An extracted netlist may name either end of a channel first, so a starving device's ends are put in
    the order (fed net, gate, other end, bulk, model).
    """
    transistors = vco.mos()
    switching = {name: t for name, t in transistors.items() if node in (t[0], t[2])}
    feeds = {t[2] if t[0] == node else t[0] for t in switching.values()} - set(vco.ports[:2])
    starving = {}
    for name, (drain, gate, source, bulk, model) in transistors.items():
        if gate not in gates:
            continue
        if drain in feeds:
            starving[name] = (drain, gate, source, bulk, model)
        elif source in feeds:
            starving[name] = (source, gate, drain, bulk, model)
    if not starving:
        raise ValueError(f"no device with its gate on {gates} feeds {node}")
    return switching, starving


def parallel(devices, name):
    """Names of the devices in parallel with `name` (itself included): the same channel ends in either
    order, gate and model. An extracted device may come as several such lines, which share one current."""
    drain, gate, source, _, model = devices[name]
    key = ({drain, source}, gate, model)
    return [other for other, t in devices.items() if ({t[0], t[2]}, t[1], t[4]) == key]


def diodes(vco, gate):
    """Diode-connected transistors on a gate net, with either channel end named first."""
    return [name for name, (drain, own, source, _, _) in vco.mos().items() if own == gate and gate in (drain, source)]


def joined_resistors(vco):
    """The cell with resistors in series joined into one, as (subcircuit, pieces of each joined resistor).

    An extracted netlist splits a long resistor into straight pieces. A net that is no port and joins exactly
    two resistors of one model and bulk, and nothing else, is dropped between them.
    """
    instances = dict(vco.instances)
    pieces = {name: [name] for name in instances}
    joined = True
    while joined:
        joined = False
        uses = collections.defaultdict(list)
        for name, (nodes, _) in instances.items():
            for net in set(nodes):
                uses[net].append(name)
        for net, names in uses.items():
            if net in vco.ports or len(names) != 2:
                continue
            (first_nodes, first_model), (second_nodes, second_model) = (instances[name] for name in names)
            if (first_model not in RESISTORS or second_model != first_model or first_nodes[2:] != second_nodes[2:]
                    or net not in first_nodes[:2] or net not in second_nodes[:2]):
                continue
            ends = [end for end in first_nodes[:2] + second_nodes[:2] if end != net]
            if len(ends) != 2:
                continue
            instances[names[0]] = (ends + first_nodes[2:], first_model)
            del instances[names[1]]
            pieces[names[0]] += pieces.pop(names[1])
            joined = True
            break
    cell = Subcircuit(vco.name, vco.ports)
    cell.instances = instances
    return cell, pieces


def filtered_references(vco, reference, fixed):
    """Nets that carry a filtered copy of a reference port: reached from it through a transistor's channel
    or a resistor and otherwise found only on gates or on capacitors to a supply, so they join no cluster
    (a bypass switch's gate would otherwise join its control to the reference)."""
    supplies = set(vco.ports[:2]) | {"0"}
    found = set()
    ends = [(drain, source) for drain, gate, source, bulk, model in vco.mos().values()]
    ends += [tuple(nodes[:2]) for nodes, model in vco.instances.values() if model in RESISTORS]
    for first, second in ends:
        for near, far in ((first, second), (second, first)):
            if near in reference and far not in fixed:
                found.add(far)
    for net in list(found):
        for nodes, model in vco.instances.values():
            if net not in nodes:
                continue
            if model in MOS:
                drain, gate, source = nodes[:3]
                channel = {drain, source}
                if net in channel and not (channel - {net}) <= set(reference):
                    found.discard(net)
            elif not set(nodes) - {net} <= supplies | set(reference):
                found.discard(net)
    return found


def groups(vco, gates=("ps", "ns"), control="vctrl", tap="ph0"):
    """Group of each instance of the ring cell: V-to-I, mirror chain, ring stages or band DAC.

    Nets are joined through every instance except at the supplies, the mirror gates, the band reference
    and the band bits. Instances that touch the control input's cluster are the V-to-I, and those that
    touch the taps' cluster are the ring stages; the mirror chain links the two mirror gates, and the
    rest is the band DAC. Resistors in series are taken as one, and each piece gets their group.
    """
    for port in (control, tap):
        if port not in vco.ports:
            raise ValueError(f"{vco.name} has no port {port}")
    vco, pieces = joined_resistors(vco)
    bits = [port for port in vco.ports if re.fullmatch(r"b\d+", port)]
    reference = [port for port in vco.ports if port.startswith("n") and port not in gates]
    fixed = set(vco.ports[:2]) | set(gates) | set(bits) | set(reference) | {"0"}
    fixed |= filtered_references(vco, reference, fixed)

    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for nodes, _ in vco.instances.values():
        free = [net for net in nodes if net not in fixed]
        for net in free[1:]:
            parent[root(net)] = root(free[0])
    tuning, stages = root(control), root(tap)
    if tuning == stages:
        raise ValueError(f"{control} and {tap} share one cluster in {vco.name}, so the V-to-I can't be told apart")

    found = {}
    for name, (nodes, model) in vco.instances.items():
        clusters = {root(net) for net in nodes if net not in fixed}
        if tuning in clusters:
            found[name] = "V-to-I"
        elif model in MOS and nodes[1] in gates and (nodes[0] in gates or nodes[2] in gates):
            found[name] = "mirror chain"
        elif stages in clusters:
            found[name] = "ring stages"
        else:
            found[name] = "band DAC"
    return {piece: group for name, group in found.items() for piece in pieces[name]}
