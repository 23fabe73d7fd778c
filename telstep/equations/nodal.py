import numpy as np

GROUND = "0"


class NodalError(ValueError):
    pass


class Network:
    """Nodal admittances of a linear network over a set of frequencies, ground named "0"."""

    def __init__(self, freq_hz):
        self.freq_hz = np.atleast_1d(np.asarray(freq_hz, dtype=float))
        if self.freq_hz.ndim != 1 or not np.all(self.freq_hz > 0):
            raise NodalError("frequencies must be positive")
        self.omega = 2 * np.pi * self.freq_hz
        self.nodes = {}
        self.entries = []
        self.blocks = []
        self.coupled = []
        self.owner = None       # carried with every element stamped from here on

    def _index(self, name):
        if name == GROUND:
            return None
        return self.nodes.setdefault(name, len(self.nodes))

    def admittance(self, a, b, y):
        y = np.broadcast_to(np.asarray(y, dtype=complex), self.freq_hz.shape)
        if not np.all(np.isfinite(y)):
            raise NodalError(f"admittance between {a} and {b} is not finite")
        self.entries.append((self._index(a), self._index(b), y, self.owner))

    def block(self, nodes, conductance, capacitance):
        """An n-port measured to ground, Y = G + j omega C, stamped between the named nodes."""
        conductance, capacitance = np.asarray(conductance, float), np.asarray(capacitance, float)
        if conductance.shape != (len(nodes), len(nodes)) or capacitance.shape != conductance.shape:
            raise NodalError(f"a block on {len(nodes)} nodes needs {len(nodes)} x {len(nodes)} matrices")
        if not (np.all(np.isfinite(conductance)) and np.all(np.isfinite(capacitance))):
            raise NodalError(f"a block on {', '.join(nodes)} is not finite")
        indices = [self._index(name) for name in nodes]
        y = conductance[None] + 1j * self.omega[:, None, None] * capacitance[None]
        self.blocks.append((indices, y, self.owner))

    def resistor(self, a, b, ohm):
        if not ohm > 0:
            raise NodalError(f"resistor {a}-{b}: {ohm!r} ohm is not positive")
        self.admittance(a, b, 1 / ohm)

    def capacitor(self, a, b, farad):
        if farad < 0:
            raise NodalError(f"capacitor {a}-{b}: {farad!r} F is negative")
        self.admittance(a, b, 1j * self.omega * farad)

    def series_rl(self, a, b, ohm, henry):
        self.admittance(a, b, 1 / (ohm + 1j * self.omega * henry))

    def coupled_rl(self, branches, mutual_h):
        """Series R-L branches, each (a, b, ohm, henry, owner), with mutual inductance between them: a symmetric
        matrix in H with a zero diagonal. The set is stamped as one block, and its dissipation is split by
        branch."""
        mutual_h = np.asarray(mutual_h, float)
        count = len(branches)
        if mutual_h.shape != (count, count) or not np.allclose(mutual_h, mutual_h.T, rtol=0, atol=1e-18) \
                or np.any(np.diag(mutual_h) != 0):
            raise NodalError(f"{count} coupled branches need a symmetric {count} x {count} matrix with a zero diagonal")
        ohm = np.array([branch[2] for branch in branches], float)
        henry = np.array([branch[3] for branch in branches], float)
        if not (np.all(ohm > 0) and np.all(henry > 0)):
            raise NodalError("a coupled branch needs a positive resistance and inductance")
        # a passive set needs a positive definite inductance matrix
        if np.linalg.eigvalsh(np.diag(henry) + mutual_h).min() <= 0:
            raise NodalError("the coupled branches' inductance matrix is not positive definite")
        z = np.diag(ohm)[None] + 1j * self.omega[:, None, None] * (np.diag(henry) + mutual_h)[None]
        ends = [(self._index(branch[0]), self._index(branch[1])) for branch in branches]
        self.coupled.append((ends, np.linalg.inv(z), ohm, [branch[4] for branch in branches]))

    def branch(self):
        """A network that starts from this one's elements as they stand, sharing their matrix once built, so
        that the elements that change between states can be added to a fresh branch each time."""
        if not hasattr(self, "_frozen"):
            self._frozen = self.matrix()
        found = Network(self.freq_hz)
        found.nodes = dict(self.nodes)
        found._base = self._frozen
        return found

    def matrix(self):
        size = len(self.nodes)
        y = np.zeros((len(self.freq_hz), size, size), dtype=complex)
        base = getattr(self, "_base", None)
        if base is not None:
            y[:, :base.shape[1], :base.shape[2]] = base
        for a, b, value, _ in self.entries:
            if a is not None:
                y[:, a, a] += value
            if b is not None:
                y[:, b, b] += value
            if a is not None and b is not None:
                y[:, a, b] -= value
                y[:, b, a] -= value
        for indices, value, _ in self.blocks:
            for row, i in enumerate(indices):
                for column, j in enumerate(indices):
                    if i is not None and j is not None:
                        y[:, i, j] += value[:, row, column]
        for ends, value, _, _ in self.coupled:
            for row, first in enumerate(ends):
                for column, second in enumerate(ends):
                    for i, sign_i in zip(first, (1, -1)):
                        for j, sign_j in zip(second, (1, -1)):
                            if i is not None and j is not None:
                                y[:, i, j] += sign_i * sign_j * value[:, row, column]
        return y

    def _driven(self, ports, z0_ohm):
        """Node voltages as (frequency, node, port), each port a z0 load and driven at each in turn."""
        for name in ports:
            if name not in self.nodes:
                raise NodalError(f"no element touches port node {name}")
        y = self.matrix()
        drive = np.zeros((len(self.freq_hz), len(self.nodes), len(ports)), dtype=complex)
        for column, name in enumerate(ports):
            index = self.nodes[name]
            y[:, index, index] += 1 / z0_ohm
            # a 2 V source behind z0 at each port in turn, so the node voltage is the wave ratio directly
            drive[:, index, column] = 2 / z0_ohm
        try:
            return np.linalg.solve(y, drive)
        except np.linalg.LinAlgError as error:
            raise NodalError(f"the network is singular: {error}") from error

    def two_port(self, first, second, z0_ohm=50.0):
        """S11, S21 and S22 between two nodes, each port a z0 source or load to ground."""
        v = self._driven((first, second), z0_ohm)
        p, q = self.nodes[first], self.nodes[second]
        return v[:, p, 0] - 1, v[:, q, 0], v[:, q, 1] - 1

    def voltages(self, first, second, z0_ohm=50.0):
        """Node voltages, as (frequency, node), with a 2 V source behind z0 at first and a z0 load at second."""
        return self._driven((first, second), z0_ohm)[:, :, 0]

    def dissipated(self, v):
        """Power (W) that the elements of each owner take at node voltages v, as {owner: per frequency}, from
        0.5 Re(V^H Y V) over the owner's own elements."""
        if hasattr(self, "_base"):
            raise NodalError("a branch holds no owners for the elements of its base")
        grounded = np.concatenate([v, np.zeros((len(self.freq_hz), 1), dtype=complex)], axis=1)

        def at(index):
            return -1 if index is None else index

        found = {}
        for a, b, value, owner in self.entries:
            drop = grounded[:, at(a)] - grounded[:, at(b)]
            found[owner] = found.get(owner, 0.0) + 0.5 * (value * np.abs(drop) ** 2).real
        for indices, value, owner in self.blocks:
            local = grounded[:, [at(index) for index in indices]]
            power = np.einsum("fi,fij,fj->f", local.conj(), value, local)
            found[owner] = found.get(owner, 0.0) + 0.5 * power.real
        for ends, value, ohm, owners in self.coupled:
            drops = np.stack([grounded[:, at(a)] - grounded[:, at(b)] for a, b in ends], axis=1)
            currents = np.einsum("fij,fj->fi", value, drops)
            for index, owner in enumerate(owners):
                found[owner] = found.get(owner, 0.0) + 0.5 * ohm[index] * np.abs(currents[:, index]) ** 2
        return found

    def n_port(self, ports, z0_ohm=50.0):
        """S matrix between the named nodes, every other node eliminated, as (frequency, port, port)."""
        for name in ports:
            if name not in self.nodes:
                raise NodalError(f"no element touches port node {name}")
        keep = [self.nodes[name] for name in ports]
        inner = [index for index in range(len(self.nodes)) if index not in keep]
        y = self.matrix()
        reduced = y[:, keep][:, :, keep]
        if inner:
            coupling = y[:, keep][:, :, inner]
            reduced = reduced - coupling @ np.linalg.solve(y[:, inner][:, :, inner], y[:, inner][:, :, keep])
        unit = np.eye(len(ports)) / z0_ohm
        return np.linalg.solve(unit + reduced, unit - reduced)
