import numpy as np

from measure.wrdata import MeasureError

GROUND = "0"


def coil_impedance(freq, inductance, q, f0):
    """A lumped line: L in series with the fixed resistor that gives Q at f0."""
    return 2 * np.pi * f0 * inductance / q + 2j * np.pi * freq * inductance


def inductor_impedance(freq, inductance):
    return 2j * np.pi * freq * inductance


def capacitor_impedance(freq, capacitance):
    return 1 / (2j * np.pi * freq * capacitance)


def resistor_impedance(freq, resistance):
    return np.full(np.shape(freq), resistance, dtype=complex)


class Circuit:
    """Nodal admittance of a linear network: I = Y V at every frequency.

    Two-terminal elements are given by their impedance and blocks (the fitted
    stages) by their admittance matrix at their own nodes. Node "0" is ground."""

    def __init__(self, freq):
        self.freq = np.asarray(freq, dtype=float)
        self.nodes = []
        self.elements = []
        self.blocks = []

    def _node(self, name):
        if name != GROUND and name not in self.nodes:
            self.nodes.append(name)

    def impedance(self, a, b, z):
        z = np.broadcast_to(np.asarray(z, dtype=complex), self.freq.shape)
        if np.any(z == 0) or not np.all(np.isfinite(z)):
            raise MeasureError(f"the element from {a} to {b} has a zero or non-finite impedance")
        self._node(a)
        self._node(b)
        self.elements.append((a, b, 1 / z))

    def block(self, nodes, y):
        y = np.asarray(y, dtype=complex)
        if y.shape != (len(self.freq), len(nodes), len(nodes)):
            raise MeasureError(f"a block on {len(nodes)} nodes needs a {len(nodes)} x {len(nodes)} matrix a frequency")
        for name in nodes:
            self._node(name)
        self.blocks.append((list(nodes), y))

    def admittance(self):
        size = len(self.nodes)
        y = np.zeros((len(self.freq), size, size), dtype=complex)
        index = {name: i for i, name in enumerate(self.nodes)}

        for a, b, admittance in self.elements:
            for node, sign in ((a, 1), (b, 1)):
                if node != GROUND:
                    y[:, index[node], index[node]] += sign * admittance
            if a != GROUND and b != GROUND:
                y[:, index[a], index[b]] -= admittance
                y[:, index[b], index[a]] -= admittance

        for nodes, block in self.blocks:
            for i, row in enumerate(nodes):
                for j, column in enumerate(nodes):
                    if row != GROUND and column != GROUND:
                        y[:, index[row], index[column]] += block[:, i, j]
        return y, index

    def s_parameters(self, ports, z0=50.0):
        """S of the network seen at the given nodes, each port terminated in z0.

        With every port loaded by z0, the port voltages under unit port currents
        give the terminated impedance Zt, and S = 2 Zt / z0 - I."""
        y, index = self.admittance()
        missing = [port for port in ports if port not in index]
        if missing:
            raise MeasureError(f"no element touches the port node {', '.join(missing)}")
        picks = [index[port] for port in ports]
        for k in picks:
            y[:, k, k] += 1 / z0

        try:
            z = np.linalg.inv(y)
        except np.linalg.LinAlgError:
            raise MeasureError("the network's admittance matrix is singular") from None
        terminated = z[:, picks][:, :, picks]
        return 2 * terminated / z0 - np.eye(len(ports))


def s_to_y(s, z0=50.0):
    """Admittance matrices from S matrices of a common real reference z0."""
    s = np.asarray(s, dtype=complex)
    identity = np.eye(s.shape[-1])
    return np.linalg.solve((identity + s).transpose(0, 2, 1), (identity - s).transpose(0, 2, 1)).transpose(0, 2, 1) / z0


def y_to_s(y, z0=50.0):
    """S matrices of a common real reference z0 from admittance matrices."""
    y = np.asarray(y, dtype=complex)
    identity = np.eye(y.shape[-1])
    return np.linalg.solve((identity + z0 * y).transpose(0, 2, 1), (identity - z0 * y).transpose(0, 2, 1)).transpose(0, 2, 1)
