# ============================================================================
# network.py   differential half circuit solved by nodal analysis
# ============================================================================
"""The p side of a symmetric differential circuit in differential mode.

Every n-side node carries the negative of its p-side twin, so an element
from a p-side node to an n-side node is stamped between the two p-side
nodes with its coupling sign reversed (crossed).
"""

import numpy

GROUND = None


class HalfCircuit:
    def __init__(self, nodes, frequency):
        self.frequency = numpy.atleast_1d(numpy.asarray(frequency, float))
        self.index = {node: number for number, node in enumerate(nodes)}
        size = len(nodes)
        self.matrix = numpy.zeros((len(self.frequency), size, size), complex)
        self.fixed = {}
        self.currents = {}
        self.amplifiers = []

    def _at(self, node):
        try:
            return self.index[node]
        except KeyError:
            raise ValueError(f"no node {node!r} in the half circuit") from None

    def shunt(self, node, admittance):
        if node is GROUND:
            return
        i = self._at(node)
        self.matrix[:, i, i] += admittance

    def series(self, first, second, admittance, crossed=False):
        """An admittance between two nodes; crossed, the second node is the n-side twin."""
        if first is GROUND or second is GROUND:
            self.shunt(first if second is GROUND else second, admittance)
            return
        i, j = self._at(first), self._at(second)
        if i == j:
            if crossed:
                self.matrix[:, i, i] += 2 * admittance
            return
        sign = 1 if crossed else -1
        self.matrix[:, i, i] += admittance
        self.matrix[:, j, j] += admittance
        self.matrix[:, i, j] += sign * admittance
        self.matrix[:, j, i] += sign * admittance

    def two_port(self, first, second, port, crossed=False):
        """A (series, shunt at first, shunt at second) two-port."""
        series, shunt_first, shunt_second = port
        self.series(first, second, series, crossed)
        if first == second and crossed:
            self.shunt(first, (shunt_first + shunt_second) / 2)
            return
        self.shunt(first, shunt_first)
        self.shunt(second, shunt_second)

    def drive(self, node, voltage):
        self.fixed[node] = voltage

    def inject(self, node, current):
        """A current into a node from outside."""
        self.currents[node] = self.currents.get(node, 0) + current

    def inverting_amplifier(self, output, control, gain):
        """output = -gain x control, from an ideal output; the output's own loads drop out."""
        self.amplifiers.append((output, control, numpy.broadcast_to(gain, self.frequency.shape)))

    def solve(self):
        """Node voltages by name, one value for each frequency."""
        matrix = self.matrix.copy()
        source = numpy.zeros(matrix.shape[:2], complex)
        for node, current in self.currents.items():
            source[:, self._at(node)] += current
        for output, control, gain in self.amplifiers:
            i = self._at(output)
            matrix[:, i, :] = 0
            matrix[:, i, i] = 1
            matrix[:, i, self._at(control)] = gain
        for node, voltage in self.fixed.items():
            i = self._at(node)
            matrix[:, i, :] = 0
            matrix[:, i, i] = 1
            source[:, i] = voltage
        voltages = numpy.linalg.solve(matrix, source[..., None])[..., 0]
        return {node: voltages[:, i] for node, i in self.index.items()}
