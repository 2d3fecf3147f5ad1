# Ladder ratios under a gradient

import itertools
import math
from dataclasses import dataclass

# Differential nodes of ladder_core and the source
NODE_NETS = {"IN": ("INP", "INN"), "N1": ("N1P", "N1N"), "N2": ("N2P", "N2N"), "OUT": ("OUTP", "OUTN")}
SOURCE, OUTPUT = "IN", "OUT"

# gm_kj port order of the inputs and outputs
CELL_INPUTS, CELL_OUTPUTS = (2, 3), (4, 5)

# Nominal g and unit, which set only the printed frequencies, not the sensitivities
NOMINAL_G = 5.0e-6
UNIT_CAPACITANCE = 0.225e-12

FIGURES = ("gain", "notch", "edge")


class ModelError(Exception):
    """The schematic cannot be read as a balanced differential ladder."""


def side_of(net):
    for node, (positive, negative) in NODE_NETS.items():
        if net == positive:
            return node, 1
        if net == negative:
            return node, -1
    return None


@dataclass
class Cell:
    name: str
    source: str
    target: str
    sign: int


@dataclass
class Capacitor:
    first: str
    second: str


class Ladder:
    """Differential nodal equations of the ladder: each cell drives g times its input node into its output node,
    and each unit capacitor carries its current into the P side of the nodes it touches."""

    def __init__(self, cells, capacitors, unit=UNIT_CAPACITANCE):
        self.cells = list(cells)
        self.capacitors = list(capacitors)
        self.unit = unit
        self.unknown = [node for node in NODE_NETS if node != SOURCE]
        names = [cell.name for cell in self.cells]
        if len(set(names)) != len(names):
            raise ModelError("two cells share a name")
        for capacitor in self.capacitors:
            for net in (capacitor.first, capacitor.second):
                if side_of(net) is None:
                    raise ModelError(f"a capacitor ends on {net}, which is no node side")
        self.check_balance()

    @classmethod
    def from_schematic(cls, cells, capacitors, unit=UNIT_CAPACITANCE):
        """cells: (name, nets in gm_kj's port order); capacitors: (top net, bottom net)."""
        built = []
        for name, nets in cells:
            ends = []
            for ports in (CELL_INPUTS, CELL_OUTPUTS):
                found = [side_of(nets[port]) for port in ports]
                if None in found or found[0][0] != found[1][0] or found[0][1] != -found[1][1]:
                    raise ModelError(f"{name}: {nets[ports[0]]} and {nets[ports[1]]} are not the two sides of one node")
                ends.append(found[0])
            (source, source_sign), (target, target_sign) = ends
            built.append(Cell(name, source, target, source_sign * target_sign))
        return cls(built, [Capacitor(*pair) for pair in capacitors], unit)

    def check_balance(self):
        """Refuse a schematic whose N sides see other capacitors than its P sides."""
        def mirrored(net):
            node, sign = side_of(net)
            return NODE_NETS[node][0 if sign < 0 else 1]
        count = {}
        for capacitor in self.capacitors:
            key = frozenset((capacitor.first, capacitor.second))
            count[key] = count.get(key, 0) + 1
        for key, number in count.items():
            twin = frozenset(mirrored(net) for net in key)
            if count.get(twin, 0) != number:
                raise ModelError(f"{' '.join(sorted(key))} has {number} units, its twin {count.get(twin, 0)}")

    def matrix(self, s, gains):
        """Y(s) over the unknown nodes and the source's column, from the KCL of every P side."""
        index = {node: position for position, node in enumerate(self.unknown)}
        size = len(self.unknown)
        rows = [[0j] * size for _ in range(size)]
        source = [0j] * size

        def add(row_node, column_node, value):
            if row_node not in index:
                return
            if column_node == SOURCE:
                source[index[row_node]] -= value
            else:
                rows[index[row_node]][index[column_node]] += value

        # Capacitors, a net at sign times half its node's voltage
        for capacitor in self.capacitors:
            ends = [side_of(capacitor.first), side_of(capacitor.second)]
            admittance = s * self.unit
            for here, there in (ends, ends[::-1]):
                if here[1] > 0:
                    add(here[0], here[0], admittance * here[1] / 2)
                    add(here[0], there[0], -admittance * there[1] / 2)

        # Cells draw their current out of the target's KCL
        for cell in self.cells:
            add(cell.target, cell.source, -cell.sign * gains[cell.name])
        return rows, source

    def response(self, frequency, gains):
        rows, source = self.matrix(2j * math.pi * frequency, gains)
        return solve(rows, source)[self.unknown.index(OUTPUT)]

    def gain(self, gains):
        return abs(self.response(0.0, gains))

    def edge(self, gains):
        """First frequency 3 dB below the gain at DC."""
        threshold = self.gain(gains) / math.sqrt(2)
        low = self.scale(gains) / 1000
        if abs(self.response(low, gains)) <= threshold:
            raise ModelError("the gain is already 3 dB down at the lowest frequency")
        high = low
        while abs(self.response(high, gains)) > threshold:
            low, high = high, high * 1.05
            if high > 1000 * self.scale(gains):
                raise ModelError("the gain never falls 3 dB")
        for _ in range(80):
            middle = math.sqrt(low * high)
            if abs(self.response(middle, gains)) > threshold:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def notch(self, gains):
        """The stopband's transmission zero: the least gain above the edge."""
        start = self.edge(gains)
        grid = [start * 1.005 ** step for step in range(1, 500)]
        values = [abs(self.response(frequency, gains)) for frequency in grid]
        best = min(range(len(grid)), key=values.__getitem__)
        if best in (0, len(grid) - 1):
            raise ModelError("no transmission zero within a decade above the edge")
        low, high = math.log(grid[best - 1]), math.log(grid[best + 1])
        ratio = (math.sqrt(5) - 1) / 2
        for _ in range(120):
            left, right = high - ratio * (high - low), low + ratio * (high - low)
            if abs(self.response(math.exp(left), gains)) < abs(self.response(math.exp(right), gains)):
                high = right
            else:
                low = left
        return math.exp((low + high) / 2)

    def scale(self, gains):
        return sum(gains.values()) / len(gains) / (2 * math.pi * self.unit)

    def figures(self, gains):
        return {"gain": self.gain(gains), "notch": self.notch(gains), "edge": self.edge(gains)}

    def sensitivities(self, step=1e-5):
        """{figure: {cell: d ln(figure) / d ln(g of the cell)}} about equal cells, by central differences."""
        result = {figure: {} for figure in FIGURES}
        for cell in self.cells:
            values = []
            for factor in (1 + step, 1 - step):
                gains = {other.name: NOMINAL_G for other in self.cells}
                gains[cell.name] *= factor
                values.append(self.figures(gains))
            for figure in FIGURES:
                result[figure][cell.name] = math.log(values[0][figure] / values[1][figure]) / \
                    math.log((1 + step) / (1 - step))
        return result


def solve(rows, right):
    """Gaussian elimination with partial pivoting on a small complex system."""
    size = len(rows)
    table = [list(row) + [value] for row, value in zip(rows, right)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(table[row][column]))
        if abs(table[pivot][column]) == 0:
            raise ModelError("the nodal equations are singular")
        table[column], table[pivot] = table[pivot], table[column]
        for row in range(column + 1, size):
            factor = table[row][column] / table[column][column]
            for k in range(column, size + 1):
                table[row][k] -= factor * table[column][k]
    result = [0j] * size
    for row in reversed(range(size)):
        total = table[row][size] - sum(table[row][k] * result[k] for k in range(row + 1, size))
        result[row] = total / table[row][row]
    return result


def gradient_errors(sensitivities, offsets, slope):
    """Relative first-order change of each figure when each cell's g is g0 (1 + slope * offset)."""
    return {figure: sum(value * slope * offsets[name] for name, value in table.items())
            for figure, table in sensitivities.items()}


def best_orders(sensitivities, names, slots, keep=5):
    """Every assignment of cells to slots, each cell at slots[slot][name] (its position there, which may depend
    on the cell's orientation), ranked by the largest first-order error of any figure for a unit gradient, and
    among equals by the largest error for a unit bow (g quadratic about the centre). Returns the best few as
    (first-order error, bow error, order, first-order errors)."""
    ranked = []
    for order in itertools.permutations(names):
        positions = {name: slots[slot][name] for slot, name in enumerate(order)}
        centre = sum(positions.values()) / len(positions)
        offsets = {name: x - centre for name, x in positions.items()}
        errors = gradient_errors(sensitivities, offsets, 1.0)
        bow = gradient_errors(sensitivities, {name: offset ** 2 for name, offset in offsets.items()}, 1.0)
        largest = max(abs(value) for value in errors.values())
        ranked.append((round(largest, 6), max(abs(value) for value in bow.values()), order, errors))
    ranked.sort(key=lambda entry: entry[:2])
    return ranked[:keep]
