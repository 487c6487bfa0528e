"""Small-signal network

Builds a linear network from conductances, capacitances, transconductances,
ideal voltage sources and current sources, and solves it over frequency in
numpy by modified nodal analysis. The node "0" is ground. Sources follow
ngspice's sense: a voltage source "plus minus" carries its branch current
from plus through itself to minus, and a current source "plus minus" drives
its current from plus through itself into minus.
"""

import numpy as np
import scipy.linalg

GROUND = "0"


class NetworkError(Exception):
    """A network that cannot be built or solved."""


class Network:
    """A linear network, stamped element by element, solved over frequency."""

    def __init__(self):
        self.nodes = {}
        self.sources = {}
        self.currents = {}
        self._conductances = []
        self._capacitances = []
        self._transconductances = []

    # Number a node
    def node(self, name):
        if name == GROUND:
            return None
        if name not in self.nodes:
            self.nodes[name] = len(self.nodes)
        return self.nodes[name]

    # Stamp the passive elements
    def conductance(self, a, b, value):
        self._check(value, f"conductance {a}-{b}")
        self._conductances.append((self.node(a), self.node(b), float(value)))

    def capacitance(self, a, b, value):
        self._check(value, f"capacitance {a}-{b}")
        self._capacitances.append((self.node(a), self.node(b), float(value)))

    @staticmethod
    def _check(value, what):
        if not np.isfinite(value) or value < 0:
            raise NetworkError(f"{what} is {value}, not a finite value of zero or more")

    # Stamp a controlled source
    def transconductance(self, a, b, control_plus, control_minus, value):
        """A current value x (v(control_plus) - v(control_minus)) from a through the element to b."""
        if not np.isfinite(value):
            raise NetworkError(f"transconductance {a}-{b} is {value}")
        self._transconductances.append((self.node(a), self.node(b), self.node(control_plus),
                                        self.node(control_minus), float(value)))

    # Stamp the independent sources
    def voltage_source(self, name, plus, minus):
        """An ideal voltage source; its value is given at each solve."""
        if name in self.sources:
            raise NetworkError(f"voltage source {name} is stamped twice")
        self.sources[name] = (self.node(plus), self.node(minus))

    def current_source(self, name, plus, minus):
        """An ideal current source; its value is given at each solve."""
        if name in self.currents:
            raise NetworkError(f"current source {name} is stamped twice")
        self.currents[name] = (self.node(plus), self.node(minus))

    # Assemble G and C
    def matrices(self):
        """Return (G, C): the MNA matrices, nodes first, then each voltage source's current."""
        count = len(self.nodes) + len(self.sources)
        conductance = np.zeros((count, count))
        capacitance = np.zeros((count, count))
        for matrix, elements in ((conductance, self._conductances), (capacitance, self._capacitances)):
            for a, b, value in elements:
                for row, column, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                    if row is not None and column is not None:
                        matrix[row, column] += sign * value
        for a, b, plus, minus, value in self._transconductances:
            for row, row_sign in ((a, 1), (b, -1)):
                for column, column_sign in ((plus, 1), (minus, -1)):
                    if row is not None and column is not None:
                        conductance[row, column] += row_sign * column_sign * value

        # Add each voltage source's branch current and equation
        for offset, (plus, minus) in enumerate(self.sources.values()):
            branch = len(self.nodes) + offset
            for node, sign in ((plus, 1), (minus, -1)):
                if node is not None:
                    conductance[node, branch] += sign
                    conductance[branch, node] += sign
        return conductance, capacitance

    # Build one right-hand side
    def excitation(self, voltages=None, currents=None):
        """Return the right-hand side for source values given by name."""
        vector = np.zeros(len(self.nodes) + len(self.sources), dtype=complex)
        names = list(self.sources)
        for name, value in (voltages or {}).items():
            if name not in self.sources:
                raise NetworkError(f"no voltage source {name}")
            vector[len(self.nodes) + names.index(name)] = value
        for name, value in (currents or {}).items():
            if name not in self.currents:
                raise NetworkError(f"no current source {name}")
            plus, minus = self.currents[name]
            if plus is not None:
                vector[plus] -= value
            if minus is not None:
                vector[minus] += value
        return vector

    # Find an unknown by name
    def index(self, name):
        """Return the position of a node voltage, or of "i(SOURCE)", a source's current."""
        if name in self.nodes:
            return self.nodes[name]
        if name.startswith("i(") and name[2:-1] in self.sources:
            return len(self.nodes) + list(self.sources).index(name[2:-1])
        raise NetworkError(f"no node or source {name}")

    # Solve at every frequency
    def solve(self, frequencies, excitations):
        """Return the solutions, shaped (excitation, frequency, unknown)."""
        conductance, capacitance = self.matrices()
        omega = 2j * np.pi * np.asarray(frequencies, dtype=float)
        matrices = conductance[None, :, :] + omega[:, None, None] * capacitance[None, :, :]
        right = np.broadcast_to(np.stack(excitations, axis=-1), (len(omega), len(conductance), len(excitations)))
        try:
            solutions = np.linalg.solve(matrices, right)
        except np.linalg.LinAlgError as error:
            raise NetworkError(f"the network is singular: {error}") from None
        if not np.all(np.isfinite(solutions)):
            raise NetworkError("the network's solution is not finite")
        return np.moveaxis(solutions, -1, 0)

    # Find the natural frequencies
    def poles(self):
        """Return the finite natural frequencies in Hz, complex s / (2 pi), every source at zero."""
        conductance, capacitance = self.matrices()
        values = scipy.linalg.eigvals(conductance, -capacitance)
        return np.sort_complex(values[np.isfinite(values)] / (2 * np.pi))

    # Find the zeros of one transfer
    def zeros(self, source, output):
        """Return the zeros in Hz of the transfer from a voltage source to a node voltage.

        They are the finite s at which the pencil [[G + sC, b], [e, 0]] loses
        rank, b the source's column and e the row that picks the output.
        """
        conductance, capacitance = self.matrices()
        count = len(conductance)
        column = self.excitation(voltages={source: 1.0}).real
        row = np.zeros(count)
        row[self.index(output)] = 1.0
        left = np.block([[conductance, column[:, None]], [row[None, :], np.zeros((1, 1))]])
        right = np.block([[capacitance, np.zeros((count, 1))], [np.zeros((1, count + 1))]])
        values = scipy.linalg.eigvals(left, -right)
        return np.sort_complex(values[np.isfinite(values)] / (2 * np.pi))
