"""Reference error codes from the capacitances of a simulated netlist.

The error of each MSB is computed from every capacitance between the bottom-plate nets and
the top-plate nets, with the values that ngspice evaluated for the sample, and normalized as
the controller's arithmetic is: the weights of a side sum to 512 units. The netlist is the
schematic or the flat extraction that signoff hands the benches, whose wiring capacitors
join the same port nets.
"""

import re

from rufsar.cdac_netlist import units

MIM = "sky130_fd_pr__cap_mim_m3_1"
BITS = range(10)
MSBS = range(4, 10)


class NetlistError(ValueError):
    pass


def _cards(text):
    """Logical lines, lower case, with comments dropped and continuations joined."""
    cards = []
    for raw in text.splitlines():
        line = re.sub(r"\s+(\$|;).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)
    return [card.lower() for card in cards]


def subcircuits(text):
    """{name: (ports, body cards)} of every .subckt in the text."""
    found, current = {}, None
    for card in _cards(text):
        words = card.split()
        if words[0] == ".subckt":
            if current:
                raise NetlistError(f"nested .subckt {words[1]}")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = found[words[1]] = (ports, [])
        elif words[0] == ".ends":
            if not current:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current:
            current[1].append(card)
    if current:
        raise NetlistError("a .subckt has no .ends")
    return found


def capacitors(text, top):
    """[(ngspice name, net, net)] of every capacitor below the instance line `top`, nets named at its level."""
    cells = subcircuits(text)
    found = []

    def walk(cell, path, nets, inner):
        ports, body = cells[cell]
        local = dict(zip(ports, nets))

        def net(node):
            if node in ("0", "gnd"):
                return "0"
            return local.get(node, f"{inner}{node}")

        for card in body:
            words = [word for word in card.split() if "=" not in word]
            name = words[0]
            if name.startswith("c"):
                found.append((f"c.{path}.{name}", net(words[1]), net(words[2])))
            elif name.startswith("x"):
                model, nodes = words[-1], words[1:-1]
                mapped = [net(node) for node in nodes]
                if model == MIM:
                    found.append((f"c.{path}.{name}.c1", *mapped[:2]))
                elif model in cells:
                    if len(nodes) != len(cells[model][0]):
                        raise NetlistError(f"{path}.{name} has {len(nodes)} nodes, {model} has {len(cells[model][0])} ports")
                    walk(model, f"{path}.{name}", mapped, f"{inner}{name}.")

    words = [word for word in top.lower().split() if "=" not in word]
    if words[-1] not in cells:
        raise NetlistError(f"no .subckt {words[-1]} in the netlist")
    ports = cells[words[-1]][0]
    walk(words[-1], words[0], ports, "")
    return found


def mim_devices(text, cell):
    """(units, shorted) of the MIM devices in a cell: each instance counts once, whatever its m.

    A unit joins two different nets. A shorted one is a dummy, which LVS drops.
    """
    cells = subcircuits(text)
    if cell not in cells:
        raise NetlistError(f"no .subckt {cell} in the netlist")
    joined = shorted = 0
    for card in cells[cell][1]:
        words = [word for word in card.split() if "=" not in word]
        if words[0].startswith("x") and words[-1] == MIM:
            if len(words) != 4:
                raise NetlistError(f"MIM device with {len(words) - 2} nodes: {card!r}")
            if words[1] == words[2]:
                shorted += 1
            else:
                joined += 1
    return joined, shorted


def joins_plates(first, second, tops=("top_p", "top_n")):
    """Whether a capacitor lies between a bottom-plate net and a top-plate net."""
    return any(top in tops and re.fullmatch(r"bot_[pn]\d", other) for top, other in ((first, second), (second, first)))


def probes(caps):
    """ngspice commands that print the evaluated value of every capacitor between the plates.

    `show c` cuts names at 21 characters, so each value is printed by name.
    """
    return [f"print @{name}[capacitance]" for name, first, second in caps if joins_plates(first, second)]


def evaluated_values(log):
    """{ngspice name: farad} from the lines that the probes print."""
    values = {}
    for name, value in re.findall(r"(?m)^@(c\.\S+)\[capacitance\] = (\S+)\s*$", log):
        try:
            values[name.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"the capacitance of {name} reads {value!r}") from None
    if not values:
        raise NetlistError("the log holds no capacitance")
    return values


def side_weights(matrix):
    """Weights of each side in units, summing to 512, from {(bottom net, top net): farad}.

    A bottom net of the other side moves the opposite way, so its coupling to a top plate counts negative.
    """
    weights = {}
    for side, other in (("p", "n"), ("n", "p")):
        raw = [matrix.get((f"bot_{side}{bit}", f"top_{side}"), 0.0) - matrix.get((f"bot_{other}{bit}", f"top_{side}"), 0.0)
               for bit in BITS]
        total = sum(raw)
        if total <= 0:
            raise NetlistError(f"no capacitance between the bottom nets and top_{side}")
        weights[side] = [512 * value / total for value in raw]
    return weights


def nominal_step(bit):
    return 0.5 if bit == 0 else 2 ** (bit - 1)


def error_codes(matrix):
    """{bit: E_bit in LSB}, the error of each MSB's differential step."""
    weights = side_weights(matrix)
    return {bit: (weights["p"][bit] + weights["n"][bit]) / 2 - nominal_step(bit) for bit in MSBS}


def msb_excess(matrix):
    """Largest excess of an MSB's differential step over every lower step, C0's half step and the last half LSB.

    Zero for a nominal array; above 0.25 LSB a band of inputs gives one code.
    """
    weights = side_weights(matrix)
    steps = [(weights["p"][bit] + weights["n"][bit]) / 2 for bit in BITS]
    steps[0] = weights["p"][0] / 2
    return max(steps[bit] - (sum(steps[1:bit]) + steps[0] + 0.5) for bit in MSBS)


def capacitor_errors(matrix, bits=range(4)):
    """{(side, bit): weight minus nominal units, in LSB} of each side's capacitors."""
    weights = side_weights(matrix)
    return {(side, bit): weights[side][bit] - units(bit) for side in "pn" for bit in bits}


def coupling_matrix(caps, values, tops=("top_p", "top_n")):
    """{(bottom net, top net): farad} summed over every capacitor between them."""
    matrix = {}
    for name, first, second in caps:
        if not joins_plates(first, second, tops):
            continue
        if name not in values:
            raise NetlistError(f"ngspice reported no value for {name}")
        top, bottom = (first, second) if first in tops else (second, first)
        matrix[(bottom, top)] = matrix.get((bottom, top), 0.0) + values[name]
    if not matrix:
        raise NetlistError("no capacitor joins a bottom net to a top net")
    return matrix
