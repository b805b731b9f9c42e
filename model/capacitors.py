#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# capacitors.py  integrator capacitances read from a netlist
# ------------------------------------------------------------------------------
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
         "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?", re.I)
TRIM_BITS = 5


class NetlistError(ValueError):
    pass


def spice_number(word):
    """A SPICE number with its scale suffix, and nothing after it."""
    match = NUMBER.fullmatch(word.strip())
    if not match:
        raise NetlistError(f"not a number: {word!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def cards(text):
    """Lines of a netlist with continuations joined and comments removed."""
    joined = []
    for line in text.splitlines():
        line = re.split(r"\s[$;]", " " + line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError("continuation line with nothing to continue")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def subcircuit(text, name):
    """Cards of the named subcircuit. Repeated definitions must be identical."""
    found = []
    body = None
    for card in cards(text):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if body is not None:
                raise NetlistError(f"subcircuit {name} opens inside itself")
            body = []
        elif keyword == ".ends" and body is not None:
            found.append(body)
            body = None
        elif body is not None:
            body.append(card)
    if body is not None:
        raise NetlistError(f"subcircuit {name} has no .ends")
    if not found:
        raise NetlistError(f"no subcircuit {name} in the netlist")
    if any(other != found[0] for other in found[1:]):
        raise NetlistError(f"subcircuit {name} is defined {len(found)} times, differently")
    return found[0]


# ---------------------------------------------------------------- kit MIM density
def mim_density(header_text):
    """Area and edge capacitance of cap_cmim at the corner of a simulation header.

    The area term is the .param cap_carea of the cornerCAP.lib section that the
    header names, and the edge term the CJSW of the kit's cmim_core card. The
    kit's temperature coefficients (under 0.03 % over the corners) are left out.
    """
    calls = re.findall(r"(?im)^\.lib\s+(\S*cornerCAP\.lib)\s+(\S+)\s*$", header_text)
    if len(calls) != 1:
        raise NetlistError(f"the header names {len(calls)} cornerCAP.lib sections, not one")
    library, section = Path(calls[0][0].strip("\"'")), calls[0][1]
    if not library.is_file():
        raise NetlistError(f"no capacitor library {library}")
    match = re.search(rf"(?ims)^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", library.read_text())
    if not match:
        raise NetlistError(f"{library} has no section {section}")
    body = match.group(1)

    area = re.findall(r"(?im)^\.param\s+cap_carea\s*=\s*(.+?)\s*$", body)
    if len(area) != 1:
        raise NetlistError(f"section {section} of {library} sets cap_carea {len(area)} times")
    carea = product(area[0])

    includes = re.findall(r"(?im)^\.include\s+(\S+)", body)
    edge = []
    for include in includes:
        path = library.parent / include.strip("\"'")
        if path.is_file():
            edge += re.findall(r"(?im)^\.model\s+cmim_core\s+c\s*\(.*?\bcjsw\s*=\s*(\S+?)[\s)]", path.read_text())
    if len(edge) != 1:
        raise NetlistError(f"section {section} of {library} gives {len(edge)} cmim_core edge terms, not one")
    return carea, spice_number(edge[0])


def product(expression):
    """A parameter that is a number or a product of numbers, as the kit writes them."""
    value = 1.0
    for factor in expression.split("*"):
        value *= spice_number(factor)
    return value


# ---------------------------------------------------------------- capacitor network
class Network:
    """Every capacitor of one subcircuit, kept by the pair of nets it joins."""

    def __init__(self, body, carea, cjsw):
        self.plates = defaultdict(float)
        self.wiring = defaultdict(float)
        for card in body:
            words = card.split()
            if words[0][0] in "Cc":
                self.add_wiring(card, words)
            elif words[0][0] in "Xx" and any(word.lower() == "cap_cmim" for word in words):
                self.add_mim(card, words, carea, cjsw)

    def add_wiring(self, card, words):
        if len(words) < 4 or "=" in words[3]:
            raise NetlistError(f"capacitor without a plain value: {card!r}")
        self.wiring[pair(words[1], words[2])] += spice_number(words[3])

    def add_mim(self, card, words, carea, cjsw):
        if len(words) < 4 or words[3].lower() != "cap_cmim":
            raise NetlistError(f"cap_cmim with other than two nets: {card!r}")
        values = {}
        for word in words[4:]:
            key, equals, value = word.partition("=")
            if not equals:
                raise NetlistError(f"cap_cmim parameter without a value: {card!r}")
            values[key.lower()] = spice_number(value)
        if "w" not in values or "l" not in values:
            raise NetlistError(f"cap_cmim without w and l: {card!r}")
        width, length = values["w"] * 1e6, values["l"] * 1e6
        units = values.get("m", 1.0)
        if width <= 0 or length <= 0 or units <= 0 or units != int(units):
            raise NetlistError(f"cap_cmim with an impossible size: {card!r}")
        self.plates[pair(words[1], words[2])] += units * (carea * width * length + cjsw * 2 * (width + length))

    def nets(self):
        return {net for key in (*self.plates, *self.wiring) for net in key}

    def between(self, first, second):
        """Plates and direct wiring between two nets, which a cap_cmim must join."""
        key = pair(first, second)
        if self.plates.get(key, 0.0) <= 0:
            raise NetlistError(f"no cap_cmim between {first} and {second}")
        return self.plates[key] + self.wiring.get(key, 0.0)

    def on(self, net):
        """Everything on a net, to every other net."""
        if net.lower() not in self.nets():
            raise NetlistError(f"no capacitor on net {net}")
        return sum(value for table in (self.plates, self.wiring)
                   for key, value in table.items() if net.lower() in key)

    def series_branch(self, top, middle, bottom):
        """Charge a floating middle node passes from bottom to top, as a capacitance."""
        upper = self.between(top, middle)
        lower = self.between(middle, bottom)
        other = self.on(middle) - upper - lower
        return upper * lower / (upper + lower + other)


def pair(first, second):
    if first.lower() == second.lower():
        raise NetlistError(f"capacitor from {first} to itself")
    return frozenset((first.lower(), second.lower()))


def average(network, pairs):
    return sum(network.between(*nets) for nets in pairs) / len(pairs)


# ---------------------------------------------------------------- integrators
def first_integrator(netlist_text, header_text, cell="integrator1_leaf"):
    """Capacitances of integrator1, one side, averaged over both sides, in farads."""
    network = Network(subcircuit(netlist_text, cell), *mim_density(header_text))
    sides = (("tinp", "binp", "tra", "bra", "ma", "sump", "outp"),
             ("tinn", "binn", "trb", "brb", "mb", "sumn", "outn"))

    groups = [[network.series_branch(top, f"{middle}{bit}", bottom) for bit in range(TRIM_BITS)]
              for _, _, top, bottom, middle, _, _ in sides]
    group = [sum(side[bit] for side in groups) / 2 for bit in range(TRIM_BITS)]
    units = 2 ** TRIM_BITS - 1

    values = {
        "cin": average(network, [side[0:2] for side in sides]),
        "cref0": average(network, [side[2:4] for side in sides]),
        "trim_branch": sum(group) / units,
        "cint": average(network, [side[5:7] for side in sides]),
        "csum": sum(network.on(side[5]) - network.between(*side[5:7]) for side in sides) / 2,
    }
    values["ratio_code16"] = (values["cref0"] + group[4]) / values["cin"]
    for bit in range(TRIM_BITS):
        values[f"trim_group{bit}"] = group[bit]
    return values


def second_integrator(netlist_text, header_text, cell="integrator2_leaf"):
    """Capacitances of integrator2, one side, averaged over both sides, in farads."""
    network = Network(subcircuit(netlist_text, cell), *mim_density(header_text))
    return {
        "cs2": average(network, [("tsp", "bsp"), ("tsn", "bsn")]),
        "cref2": average(network, [("tra", "bra"), ("trb", "brb")]),
        "cint2": average(network, [("sump", "outp"), ("sumn", "outn")]),
        "csum2": sum(network.on(net) - network.between(net, out)
                     for net, out in (("sump", "outp"), ("sumn", "outn"))) / 2,
    }


def main():
    parser = argparse.ArgumentParser(description="integrator capacitances of a netlist")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("header", type=Path, help="simulation header naming the cornerCAP.lib section")
    options = parser.parse_args()
    try:
        netlist, header = options.netlist.read_text(), options.header.read_text()
        values = {**first_integrator(netlist, header), **second_integrator(netlist, header)}
    except (OSError, NetlistError) as error:
        sys.exit(f"capacitors.py: {error}")
    for name, value in values.items():
        text = f"{value:.6f}" if name == "ratio_code16" else f"{value * 1e15:.4f} fF"
        print(f"{name:<14} = {text}")


if __name__ == "__main__":
    main()
