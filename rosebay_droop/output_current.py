import math

# Below this the standing current is a dead stage or a wrong vector, and the ratio means nothing.
MINIMUM_STANDING_UA = 1.0


def logical_lines(netlist_text):
    lines = []
    for raw in netlist_text.splitlines():
        line = raw.split("$", 1)[0].split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def output_devices(netlist_text, subckt, node):
    """MOS instances of the subcircuit with drain or source on the node, as (name, model, "d" or "s")."""
    subckt = subckt.lower()
    node = node.lower()
    inside = False
    found = False
    devices = []
    for line in logical_lines(netlist_text):
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
            found = found or inside
            continue
        if words[0] == ".ends":
            inside = False
            continue
        if not inside or not words[0].startswith(("x", "m")):
            continue

        # name, drain, gate, source, bulk and model, then parameters
        words = [word for word in words if "=" not in word]
        if len(words) != 6 or "fet" not in words[5]:
            continue
        name, drain, _, source, _, model = words
        if drain == node:
            devices.append((name, model, "d"))
        elif source == node:
            devices.append((name, model, "s"))
    if not found:
        raise ValueError(f"no subcircuit {subckt} in the netlist")
    if not devices:
        raise ValueError(f"no MOS device of {subckt} on node {node}")
    return devices


def vector_name(path, instance, model):
    """The ngspice vector of the BSIM drain current inside the kit's device subcircuit."""
    return f"@m.{path.lower()}.{instance.lower()}.m{model.lower()}[id]"


def measure(time, currents, devices, start, stop, path=""):
    """Peak net current into the node, mean PMOS current on it and their ratio, in the window.

    Each device is (vector, model, terminal), or (instance, model, terminal) as output_devices gives
    it when the instance path is given.
    """
    indices = [i for i, at in enumerate(time) if start <= at <= stop]
    if not indices:
        raise ValueError(f"no time points from {start:g} to {stop:g} s")
    columns = []
    for name, model, terminal in devices:
        if terminal not in ("d", "s"):
            raise ValueError(f"terminal {terminal!r} of {name} is neither d nor s")
        vector = vector_name(path, name, model) if path else name
        if vector not in currents:
            raise ValueError(f"no vector {vector}")
        values = currents[vector]
        if len(values) != len(time):
            raise ValueError(f"{vector} has {len(values)} points against {len(time)} times")
        columns.append(("pfet" in model, values))

    # The kit's BSIM id is positive in the device's own conduction direction whichever terminal the
    # netlist names the drain (ngspice 45), so the sign follows the type and not the terminal. An
    # output PMOS from vdd drives current into the node and an output NMOS to vss draws it out.
    peak = 0.0
    pmos = []
    for i in indices:
        net = 0.0
        total = 0.0
        for is_pmos, values in columns:
            current = float(values[i])
            if not math.isfinite(current):
                raise ValueError(f"current is not finite at {time[i]:g} s")
            if is_pmos:
                net += current
                total += abs(current)
            else:
                net -= current
        peak = max(peak, abs(net))
        pmos.append(total)

    # ngspice's time points crowd at the edges, so the mean is weighted by time
    times = [float(time[i]) for i in indices]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise ValueError("time does not increase in the window")
    span = times[-1] - times[0]
    if span > 0:
        area = sum((b - a) * (x + y) / 2 for a, b, x, y in zip(times, times[1:], pmos, pmos[1:]))
        standing = area / span
    else:
        standing = pmos[0]

    peak_ua = 1e6 * peak
    standing_ua = 1e6 * standing
    if standing_ua < MINIMUM_STANDING_UA:
        raise ValueError(f"standing current {standing_ua:.3g} uA, below {MINIMUM_STANDING_UA} uA")
    return {"peak_ua": peak_ua, "standing_ua": standing_ua, "ratio": peak_ua / standing_ua}


def worst(figures_by_node):
    """The node with the highest peak-to-standing ratio, and its figures."""
    if not figures_by_node:
        raise ValueError("no nodes to compare")
    node = max(figures_by_node, key=lambda name: figures_by_node[name]["ratio"])
    return node, figures_by_node[node]
