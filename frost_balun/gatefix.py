"""A copy of lna_core's rc netlist with M1's and M2's gate fingers as drawn.

Magic's resistance extraction takes each finger's gate at its middle (two halves, a quarter of
the finger's resistance), where a finger contacted at both ends, with its current spread along
it, gives a twelfth. This module scales each finger's two halves to a twelfth and changes
nothing else. The gate buses need no correction: their contacts are drawn in groups, and Magic
gives each group its own node (design notes, "Resistance extraction: where the cost lies").

signoff writes the simulated netlist with the inner nodes of Magic's network eliminated
(star to mesh), so the finger halves are not in it. They are in Magic's own network, which
signoff leaves in its extraction folder. The module reads both, checks that eliminating the
same nodes of Magic's network gives the simulated netlist's resistors on each gate net, then
writes the corrected network, eliminated the same way, in their place.
"""

import argparse
import os
import re
import sys
from collections import Counter, defaultdict

# one thread: the machine is shared, and the matrices are small
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy as np  # noqa: E402

NETLIST = "build/extracted/lna_core.spice"
MAGIC = "build/signoff/core.extract.lna_core/cells/lna_core/rc/flat.spice"
OUTPUT = "build/extracted/lna_core_gatefix.spice"
NETS = ["g1", "xstages_g2"]

# a finger contacted at both ends with its gate current spread along it
FINGER_SHARE = 1 / 12
# the elimination must give the simulated netlist's conductances to this share (6 printed digits)
MATCH_TOLERANCE = 1e-4
# signoff drops links of less conductance than this
LEAST_SIEMENS = 1e-15


def fail(message):
    raise SystemExit(f"gatefix: error: {message}")


def read_cards(path):
    # SPICE cards with continuation lines joined
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            cards.append(line)
    return cards


def number(word, path, card):
    try:
        value = float(word)
    except ValueError:
        fail(f"{path}: the resistor '{card}' has no plain value")
    if not value > 0:
        fail(f"{path}: the resistor '{card}' is not positive")
    return value


def parse(path):
    # devices {name: (nodes, model)} and resistors [(name, a, b, ohms)]
    devices, resistors = {}, []
    for card in read_cards(path):
        words = card.split()
        letter = words[0][0].upper()
        if letter == "X":
            models = [index for index, word in enumerate(words) if word.startswith("sky130_")]
            if not models:
                fail(f"{path}: the device '{card}' names no kit model")
            devices[words[0]] = (words[1:models[0]], words[models[0]])
        elif letter == "R":
            if len(words) < 4:
                fail(f"{path}: the resistor '{card}' is cut short")
            resistors.append((words[0], words[1], words[2], number(words[3], path, card)))
    if not devices or not resistors:
        fail(f"{path} holds no devices or no resistors, so it is not an rc netlist")
    return devices, resistors


def node_map(magic_devices, devices):
    # Magic's node name to the simulated netlist's, through the devices, which signoff keeps in order
    if len(magic_devices) != len(devices):
        fail(f"Magic's network has {len(magic_devices)} devices and the netlist {len(devices)}: not the same extraction")
    names = {}
    for name, (nodes, model) in devices.items():
        if name not in magic_devices or magic_devices[name][1] != model or len(magic_devices[name][0]) != len(nodes):
            fail(f"the device {name} differs between Magic's network and the netlist: not the same extraction")
        for magic, simulated in zip(magic_devices[name][0], nodes):
            if names.setdefault(magic, simulated) != simulated:
                fail(f"Magic's node {magic} is two nodes of the netlist")
    return names


def simulated_name(node, net):
    # signoff's rule: NET__BASE followed by Magic's piece (n12, t3)
    base, piece = re.fullmatch(r"(.*?)(?:\.([nt]\d+))?", node).groups()
    return f"{net}__{base.rstrip('#')}{piece}" if piece else net


def classify(net, links, gates):
    # the finger halves: the two resistors that join each finger's gate node to its ends
    halves = [index for index, (a, b, _) in enumerate(links) if a in gates or b in gates]
    count = Counter(node for index in halves for node in links[index][:2] if node in gates)
    if not halves:
        fail(f"{net}: no finger halves found")
    if set(count.values()) != {2} or len(count) != len(gates):
        fail(f"{net}: {len(gates)} fingers, but not each with two halves ({sorted(Counter(count.values()).items())})")
    ends = {node for index in halves for node in links[index][:2] if node not in gates}
    if ends & gates:
        fail(f"{net}: a finger's half joins another finger's gate")
    return halves


def corrected(links, halves, gates):
    # each finger's two halves scaled so that the finger gives a twelfth of its resistance
    new = [list(link) for link in links]
    finger = defaultdict(list)
    for index in halves:
        finger[next(node for node in links[index][:2] if node in gates)].append(index)
    for first, second in finger.values():
        one, two = links[first][2], links[second][2]
        scale = FINGER_SHARE * (one + two) ** 2 / (one * two)
        new[first][2], new[second][2] = one * scale, two * scale
    return [tuple(link) for link in new]


def laplacian(links, order):
    index = {node: place for place, node in enumerate(order)}
    matrix = np.zeros((len(order), len(order)))
    for a, b, ohms in links:
        if a != b:
            i, j = index[a], index[b]
            matrix[i, i] += 1 / ohms
            matrix[j, j] += 1 / ohms
            matrix[i, j] -= 1 / ohms
            matrix[j, i] -= 1 / ohms
    return matrix


def eliminated(links, kept):
    # the network seen from the kept nodes: {(a, b): siemens}
    nodes = sorted({node for link in links for node in link[:2]})
    inner = [node for node in nodes if node not in kept]
    outer = [node for node in nodes if node in kept]
    matrix = laplacian(links, outer + inner)
    count = len(outer)
    reduced = matrix[:count, :count] - matrix[:count, count:] @ np.linalg.solve(matrix[count:, count:], matrix[count:, :count])
    return {(outer[i], outer[j]): -reduced[i, j] for i in range(count) for j in range(i + 1, count) if -reduced[i, j] > LEAST_SIEMENS}


def gate_resistance(links, plate, gates):
    # from the plate to all fingers' gates, with equal currents into each
    nodes = [plate] + sorted({node for link in links for node in link[:2]} - {plate})
    matrix = laplacian(links, nodes)[1:, 1:]
    current = np.array([1 / len(gates) if node in gates else 0.0 for node in nodes[1:]])
    return float(current @ np.linalg.solve(matrix, current))


def fix_net(net, magic_devices, magic_resistors, names, simulated_nodes, netlist_links):
    # Magic's pieces of the net, from the simulated names of its device nodes
    bases = {node.split(".")[0] for node, word in names.items() if word == net or word.startswith(net + "__")}
    if not bases:
        fail(f"{net}: no device of the netlist is on this net")
    links = [(a, b, ohms) for _, a, b, ohms in magic_resistors if a.split(".")[0] in bases and b.split(".")[0] in bases]
    across = [name for name, a, b, _ in magic_resistors if (a.split(".")[0] in bases) != (b.split(".")[0] in bases)]
    if across:
        fail(f"{net}: Magic's resistor {across[0]} leaves the net")
    word = {node: names.get(node) or simulated_name(node, net) for link in links for node in link[:2]}
    kept = {node for node in word if word[node] in simulated_nodes}
    gates = {nodes[1] for nodes, model in magic_devices.values() if "fet" in model and nodes[1] in word}
    plates = [nodes[0] for nodes, model in magic_devices.values() if "cap_mim" in model and nodes[0] in word]
    if len(plates) != 1:
        fail(f"{net}: {len(plates)} capacitor top plates on the net, expected one")

    # the elimination must give the netlist's own resistors on this net
    mine = {word[node] for node in kept}
    given = defaultdict(float)
    for _, a, b, ohms in netlist_links:
        if a in mine and b in mine and a != b:
            given[tuple(sorted((a, b)))] += 1 / ohms
    found = {tuple(sorted((word[a], word[b]))): siemens for (a, b), siemens in eliminated(links, kept).items()}
    largest = max(given.values())
    for pair in set(given) | set(found):
        if abs(given.get(pair, 0) - found.get(pair, 0)) > MATCH_TOLERANCE * max(given.get(pair, 0), found.get(pair, 0), 1e-9 * largest):
            fail(f"{net}: Magic's network does not give the netlist's resistor between {pair[0]} and {pair[1]} "
                 f"({1 / given[pair] if pair in given else 'none'} ohm in the netlist): not the same extraction")

    halves = classify(net, links, gates)
    new = corrected(links, halves, gates)
    before, after = sum(links[i][2] for i in halves), sum(new[i][2] for i in halves)
    print(f"{net}: {len(halves)} finger halves of {len(gates)} fingers, {before:.1f} ohm in all before, {after:.1f} ohm after")
    print(f"{net}: gate resistance from the capacitor's top plate to the {len(gates)} fingers, equal currents: "
          f"{gate_resistance(links, plates[0], gates):.3f} ohm before, {gate_resistance(new, plates[0], gates):.3f} ohm after")
    links = {tuple(sorted((word[a], word[b]))): siemens for (a, b), siemens in eliminated(new, kept).items()}
    print(f"{net}: {len(given)} resistors of the netlist replaced by {len(links)}")
    return mine, links


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", default=NETLIST, help="the rc netlist that signoff extract writes")
    parser.add_argument("--magic", default=MAGIC, help="Magic's own network, in signoff's extraction folder")
    parser.add_argument("--output", default=OUTPUT)
    parser.add_argument("--nets", nargs="+", default=NETS, help="the gate nets, as the netlist names them")
    arguments = parser.parse_args(argv)

    magic_devices, magic_resistors = parse(arguments.magic)
    devices, resistors = parse(arguments.netlist)
    names = node_map(magic_devices, devices)
    simulated_nodes = {node for _, a, b, _ in resistors for node in (a, b)} | {node for nodes, _ in devices.values() for node in nodes}
    links = [(name, a, b, ohms) for name, a, b, ohms in resistors]

    replaced, added = set(), []
    for net in arguments.nets:
        mine, new = fix_net(net, magic_devices, magic_resistors, names, simulated_nodes, links)
        replaced |= {name for name, a, b, _ in resistors if a in mine and b in mine}
        added += [f"Rgatefix_{net}_{n} {a} {b} {1 / siemens:.6g}" for n, ((a, b), siemens) in enumerate(sorted(new.items()))]

    # the same cards, the gate nets' resistors replaced before the .ends
    with open(arguments.netlist) as handle:
        lines = handle.read().splitlines()
    kept = [line for line in lines if not (line.split() and line.split()[0] in replaced)]
    ends = [index for index, line in enumerate(kept) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        fail(f"{arguments.netlist} holds {len(ends)} .ends cards, expected one")
    kept[ends[0]:ends[0]] = added
    with open(arguments.output, "w") as handle:
        handle.write("\n".join(kept) + "\n")
    print(f"wrote {arguments.output}: {len(replaced)} resistors replaced by {len(added)}")


if __name__ == "__main__":
    sys.exit(main())
