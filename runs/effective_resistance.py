"""Effective resistance from every extracted piece of a net to its port.

usage: python3 effective_resistance.py EXTRACTED.spice NET [COUNT]

Reads the wire resistors (Rw...) of a netlist extracted with parasitics = "rc", solves the
resistor network of NET with the port node grounded and prints the COUNT pieces farthest
from the port, each with the devices and models that touch it.
"""
import sys

import numpy


def read(path):
    resistors, devices = [], []
    for line in open(path):
        words = line.split()
        if not words:
            continue
        if words[0].startswith("Rw"):
            resistors.append((words[1], words[2], float(words[3])))
        elif words[0][0] in "Xx":
            devices.append(words)
    return resistors, devices


def main(path, net, count):
    resistors, devices = read(path)
    nodes = sorted({node for first, second, _ in resistors for node in (first, second)
                    if node == net or node.startswith(net + "__")})
    if net not in nodes:
        sys.exit(f"no wire resistor touches the port {net} in {path}")
    index = {node: number for number, node in enumerate(nodes)}
    conductance = numpy.zeros((len(nodes), len(nodes)))
    for first, second, value in resistors:
        if first in index and second in index:
            i, j = index[first], index[second]
            conductance[i, i] += 1 / value
            conductance[j, j] += 1 / value
            conductance[i, j] -= 1 / value
            conductance[j, i] -= 1 / value

    # port grounded; a piece with no path at all makes the matrix singular
    rest = [number for number in range(len(nodes)) if number != index[net]]
    reduced = conductance[numpy.ix_(rest, rest)]
    if numpy.linalg.matrix_rank(reduced) < len(rest):
        sys.exit(f"a piece of {net} has no resistive path to the port")
    inverse = numpy.linalg.inv(reduced)
    farthest = sorted(((inverse[k, k], nodes[number]) for k, number in enumerate(rest)), reverse=True)

    print(f"{len(nodes) - 1} pieces of {net}; effective resistance to the port")
    for value, node in farthest[:count]:
        touching = [words for words in devices if node in words[1:-1]]
        models = sorted({next((word for word in words[1:] if word.startswith(("sg13", "rppd", "rhigh"))), "?")
                         for words in touching})
        names = " ".join(words[0] for words in touching)
        print(f"{value:12.4g} ohm  {node}  {names}  {' '.join(models)}")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) == 4 else 12)
