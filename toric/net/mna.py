# Conductance and capacitance matrices
# Ho, Ruehli and Brennan, "The modified nodal approach to network analysis"

import math

import numpy as np
import scipy.sparse as sparse
from scipy.sparse.csgraph import connected_components

from toric.net.network import NetError


def matrices(network):
    """G in siemens and C in farads over every node of the network, node 0 included, as CSC matrices."""
    count = len(network.nodes)
    if count == 0:
        raise NetError(f"{network.name}: the network has no nodes")

    # Stamp the resistors
    rows, columns, values = [], [], []
    for first, second, ohms in network.resistors:
        check_node(network, first, "resistor")
        check_node(network, second, "resistor")
        check_value(network, ohms, "resistor", "ohm")
        if first == second:
            raise NetError(f"{network.name}: a resistor of {ohms:g} ohm has both ends at node {first}")
        stamp(rows, columns, values, first, second, 1.0 / ohms)
    conductance = sparse.csc_matrix((values, (rows, columns)), shape=(count, count))

    # Stamp the capacitors, to ground or between two nodes
    rows, columns, values = [], [], []
    for first, second, farads in network.capacitors:
        check_node(network, first, "capacitor")
        check_value(network, farads, "capacitor", "F")
        if second is None:
            rows.append(first)
            columns.append(first)
            values.append(farads)
            continue
        check_node(network, second, "capacitor")
        if first == second:
            raise NetError(f"{network.name}: a capacitor of {farads:g} F has both ends at node {first}")
        stamp(rows, columns, values, first, second, farads)
    capacitance = sparse.csc_matrix((values, (rows, columns)), shape=(count, count))
    return conductance, capacitance


def ground_capacitance(capacitance):
    """Capacitance from each node to ground, the column sums of C."""
    return np.asarray(capacitance.sum(axis=0)).ravel()


def stamp(rows, columns, values, first, second, value):
    rows += [first, second, first, second]
    columns += [first, second, second, first]
    values += [value, value, -value, -value]


def check_node(network, node, what):
    if not isinstance(node, (int, np.integer)) or not 0 <= node < len(network.nodes):
        raise NetError(f"{network.name}: a {what} names node {node!r}, which is not in the network")


def check_value(network, value, what, unit):
    if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value) or value <= 0:
        raise NetError(f"{network.name}: a {what} of {value!r} {unit} is not a positive finite value")


def check_connected(network, conductance):
    """Raise NetError on the first node that has no DC path to the driver node."""
    _, labels = connected_components(conductance, directed=False)
    for node, label in enumerate(labels):
        if label != labels[0]:
            raise NetError(f"{network.name}: node {network.nodes[node]} has no DC path to the driver node")
