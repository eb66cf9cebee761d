"""Charge equations of the two biquads, one clock period a step, and what follows from them.

Voltages are differential and capacitances are per side. Each section keeps three states at the end
of p2: the first integrator's output v1, the section's output y and the sample of y that K2 and the
next section take, which differs from y only by the second OTA's noise. On p1 the first integrator takes the
charge of K1 (input sampled on the previous p2) and K2 (output sampled then); on p2 the second
integrator takes K3 from v1 and is damped by K4, and the section's output becomes valid.
"""

from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23

# inputs of one section besides its signal, in the order of the state-space columns
PORTS = ("q1", "q2", "n1", "n1h", "n2")
OFFSETS = ("vos1", "vos2", "qinj1", "qinj2")


@dataclass
class Section:
    """One biquad: its capacitors, its two OTAs' finite gains and its settling residues."""

    STATES = 3

    c1: float
    c2: float
    ca: float
    c3: float
    c4: float
    cb: float
    cp1: float = 0.0
    cp2: float = 0.0
    a1: float = np.inf
    a2: float = np.inf
    eps1: float = 0.0
    eps1_hold: float = 0.0
    eps2: float = 0.0
    noise: dict = field(default_factory=dict)
    offset: dict = field(default_factory=dict)

    def step(self, v1, y, sample, u, q1=0.0, q2=0.0, n1=0.0, n1h=0.0, n2=0.0,
             vos1=0.0, vos2=0.0, qinj1=0.0, qinj2=0.0):
        """States after one clock period from v1, y, the output sample and the input u sampled on
        the last p2.

        q1 and q2 are charges added to the summing nodes g1 and g2, vos1 and vos2 the OTAs' input
        offsets, and n1, n1h and n2 the OTAs' input noise at the end of the first transfer, the first
        OTA's hold and the second transfer. A noise voltage at a summing node as a transfer ends stays
        in the integrator only through the charge that the switched capacitors take away with them.
        The rest is in the output while it is sampled and gone in the next phase.
        """
        # p1: K1 and K2 dump into g1, whose voltage is vos1 - v1/a1
        total = self.c1 + self.c2 + self.cp1 + self.ca
        settled = (v1 * (self.ca + (self.ca + self.cp1) / self.a1) - self.c1 * u - self.c2 * sample
                   - q1 - qinj1 + (self.c1 + self.c2) * vos1) / (self.ca + total / self.a1)
        v1_new = settled + self.eps1 * (v1 - settled) + n1 * (self.c1 + self.c2) / self.ca

        # p2: K3 takes v1 from the opposite side, K4 lies across C_B
        seen = v1_new * (1.0 - self.eps1_hold) + n1h * (self.ca + self.cp1) / self.ca
        total = self.c3 + self.c4 + self.cb + self.cp2
        settled = (y * (self.cb + (self.cb + self.cp2) / self.a2) + self.c3 * seen
                   + (self.c3 + self.c4) * vos2 - q2 - qinj2) / (self.c4 + self.cb + total / self.a2)
        y_new = settled + self.eps2 * (y - settled) + n2 * (self.c3 + self.c4) / (self.cb + self.c4)
        sample_new = y_new + n2 * (self.cb + self.cp2) / (self.cb + self.c4)
        return v1_new, y_new, sample_new


class Filter:
    """The cascade of sections as a linear state-space system x' = A x + B w + offset, whose output is
    the last section's sample at the end of p2."""

    def __init__(self, sections, fs=10e6):
        self.sections = list(sections)
        self.fs = fs
        self.inputs = ["u"] + [f"{port}{index}" for index in range(len(self.sections)) for port in PORTS]
        size = Section.STATES * len(self.sections)
        self.a = np.column_stack([self._step(np.eye(size)[i], {}) for i in range(size)])
        self.b = np.column_stack([self._step(np.zeros(size), {name: 1.0}) for name in self.inputs])
        self.c = np.zeros(size)
        self.c[-1] = 1.0

    def _step(self, state, drive, offsets=None):
        """One period of the cascade: each section takes the sample that the one before held."""
        new = np.zeros_like(state)
        into = drive.get("u", 0.0)
        for index, section in enumerate(self.sections):
            first = Section.STATES * index
            v1, y, sample = state[first:first + Section.STATES]
            extra = {port: drive.get(f"{port}{index}", 0.0) for port in PORTS}
            if offsets:
                extra.update({name: offsets.get(f"{name}{index}", 0.0) for name in OFFSETS})
            new[first:first + Section.STATES] = section.step(v1, y, sample, into, **extra)
            into = sample
        return new

    def transfer(self, frequencies, name="u"):
        """Complex transfer from an input to the output at the end of p2."""
        column = self.b[:, self.inputs.index(name)]
        identity = np.eye(len(self.a))
        result = []
        for f in np.atleast_1d(frequencies):
            z = np.exp(2j * np.pi * f / self.fs)
            result.append(self.c @ np.linalg.solve(z * identity - self.a, column))
        return np.array(result)

    def gain_db(self, frequency):
        return float(20 * np.log10(abs(self.transfer([frequency])[0])))

    def dc_gain_db(self):
        return self.gain_db(0.0)

    def output_offset(self, offsets):
        """Settled output for constant offsets named as vos1<section>, qinj2<section> and so on."""
        size = len(self.a)
        constant = self._step(np.zeros(size), {}, offsets)
        settled = np.linalg.solve(np.eye(size) - self.a, constant)
        return float(self.c @ settled)

    def offset_sensitivity(self):
        """Output offset for a unit of each offset source."""
        return {f"{name}{index}": self.output_offset({f"{name}{index}": 1.0})
                for index in range(len(self.sections)) for name in OFFSETS}

    def output_variance(self, name):
        """Output variance from a white sequence of unit variance at one input (Lyapunov sum)."""
        size = len(self.a)
        column = self.b[:, self.inputs.index(name)]
        kron = np.eye(size * size) - np.kron(self.a, self.a)
        covariance = np.linalg.solve(kron, np.outer(column, column).ravel()).reshape(size, size)
        return float(self.c @ covariance @ self.c)

    def noise_budget(self):
        """Output noise variance from each section's sources, in V^2."""
        budget = {}
        for index, section in enumerate(self.sections):
            for port, variance in section.noise.items():
                budget[f"{port}{index}"] = variance * self.output_variance(f"{port}{index}")
        return budget

    def noise_density(self, frequencies):
        """One-sided output noise density in V^2/Hz of the sampled output, up to fs/2."""
        total = np.zeros(len(np.atleast_1d(frequencies)))
        for index, section in enumerate(self.sections):
            for port, variance in section.noise.items():
                total += variance * abs(self.transfer(frequencies, f"{port}{index}")) ** 2 * 2 / self.fs
        return total

