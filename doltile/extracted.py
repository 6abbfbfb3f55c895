# Wire resistance of an extracted netlist

import re
from pathlib import Path

SUFFIX = re.compile(r"^(?P<net>.+?)__")
UNITS = {"": 1.0, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
FARADS = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18, "u": 1e-6}


class ExtractedError(ValueError):
    pass


def _value(text, where):
    match = re.fullmatch(r"([0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[mkg]?)(?:ohm)?", text.strip().lower())
    if not match:
        raise ExtractedError(f"{where}: resistance {text!r} is not a number")
    return float(match.group(1)) * UNITS[match.group(2)]


def resistors(path):
    """Wire resistors (R lines) of a netlist as (first node, second node, ohm)."""
    path = Path(path)
    if not path.is_file():
        raise ExtractedError(f"{path}: no such extracted netlist")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line[:1] in ("R", "r"):
            continue
        words = line.split()
        if len(words) < 4:
            raise ExtractedError(f"{path}, line {number}: a resistor needs two nodes and a value")
        found.append((words[1], words[2], _value(words[3], f"{path}, line {number}")))
    if not found:
        raise ExtractedError(f"{path}: no resistor lines; was it extracted with resistance?")
    return found


def net_of(node):
    """The net a node of Magic's resistance network belongs to: the part before its first '__'."""
    match = SUFFIX.match(node)
    return match.group("net") if match else node


def effective(elements, first, second):
    """Resistance between two nodes of a resistor network, by nodal analysis with the second node grounded."""
    nodes = sorted({node for a, b, _ in elements for node in (a, b)})
    for node in (first, second):
        if node not in nodes:
            raise ExtractedError(f"node {node} is in no resistor")
    if first == second:
        return 0.0

    # Keep the part of the network that holds the first node
    links = {}
    for a, b, _ in elements:
        links.setdefault(a, set()).add(b)
        links.setdefault(b, set()).add(a)
    reached, todo = {first}, [first]
    while todo:
        for there in links[todo.pop()] - reached:
            reached.add(there)
            todo.append(there)
    if second not in reached:
        raise ExtractedError(f"nodes {first} and {second} are not joined by the resistors")
    elements = [element for element in elements if element[0] in reached]
    nodes = sorted(reached)
    index = {node: number for number, node in enumerate(node for node in nodes if node != second)}
    size = len(index)
    matrix = [[0.0] * size for _ in range(size)]
    for a, b, ohm in elements:
        if ohm <= 0:
            raise ExtractedError(f"resistor between {a} and {b} has {ohm} ohm")
        conductance = 1.0 / ohm
        for here, there in ((a, b), (b, a)):
            if here in index:
                matrix[index[here]][index[here]] += conductance
                if there in index:
                    matrix[index[here]][index[there]] -= conductance
    current = [0.0] * size
    current[index[first]] = 1.0

    # Gaussian elimination with partial pivoting
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        if abs(matrix[pivot][column]) < 1e-15:
            raise ExtractedError(f"nodes {first} and {second} are not joined by the resistors")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        current[column], current[pivot] = current[pivot], current[column]
        for row in range(column + 1, size):
            factor = matrix[row][column] / matrix[column][column]
            if factor:
                for k in range(column, size):
                    matrix[row][k] -= factor * matrix[column][k]
                current[row] -= factor * current[column]
    voltage = [0.0] * size
    for row in range(size - 1, -1, -1):
        total = current[row] - sum(matrix[row][k] * voltage[k] for k in range(row + 1, size))
        voltage[row] = total / matrix[row][row]
    return voltage[index[first]]


def net_resistors(elements, net):
    """The resistors of one net."""
    return [element for element in elements if net_of(element[0]) == net and net_of(element[1]) == net]


def _farads(text, where):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnu]?)f?", text.strip().lower())
    if not match:
        raise ExtractedError(f"{where}: capacitance {text!r} is not a number")
    return float(match.group(1)) * FARADS[match.group(2)]


def capacitance(path):
    """Wiring capacitance of an extracted netlist in fF: the total on each net and on each pair of nets.

    Every capacitor (C line) counts on both of its nets, and the pieces NET__* of
    a net's resistance network count on NET. A capacitor between two pieces of
    one net is left out.
    """
    path = Path(path)
    if not path.is_file():
        raise ExtractedError(f"{path}: no such extracted netlist")
    totals, pairs = {}, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line[:1] not in ("C", "c"):
            continue
        words = line.split()
        where = f"{path}, line {number}"
        if len(words) < 4:
            raise ExtractedError(f"{where}: a capacitor needs two nodes and a value")
        first, second = net_of(words[1]), net_of(words[2])
        if first == second:
            continue
        value = _farads(words[3], where) * 1e15
        for here, there in ((first, second), (second, first)):
            totals[here] = totals.get(here, 0.0) + value
            pairs[(here, there)] = pairs.get((here, there), 0.0) + value
    if not totals:
        raise ExtractedError(f"{path}: no capacitor between two nets")
    return totals, pairs
