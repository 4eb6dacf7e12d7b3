import math
from dataclasses import dataclass, field

import numpy as np
from scipy.linalg import expm
from threadpoolctl import threadpool_limits

PHASES = 4
NODES = PHASES + 1
RF = PHASES


@dataclass(frozen=True)
class Path:
    """One 4-path filter-modulator: four baseband nodes and the RF node.

    sign +1 is path 1 (node k takes −G_m·v(k−1), shifted up), −1 is path 2.
    g_m holds the cell on the I pair (inputs 1 and 3, outputs 2 and 4) and the
    cell on the Q pair (inputs 2 and 4, outputs 1 and 3). Values given once
    apply to all four phases.
    """

    r_b: object
    c_b: object
    g_m: object = 0.0
    sign: int = 1
    r_switch: object = 50.0
    c_rf: float = 25e-15
    c_load: float = 20e-15
    c_node: object = 0.0
    g_out: object = 0.0
    f_lo: float = 1e9
    duty: float = 0.25
    per_phase: dict = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        values = {
            "r_b": _phases("r_b", self.r_b, positive=True),
            "c_b": _phases("c_b", self.c_b, positive=True),
            "r_switch": _phases("r_switch", self.r_switch, positive=True),
            "c_node": _phases("c_node", self.c_node),
            "g_out": _phases("g_out", self.g_out, signed=True),
            "g_m": _cells(self.g_m),
        }
        # a measured g_out of cells that are off can read a little below zero
        node = 1 / values["r_b"] + values["g_out"]
        if np.any(node <= 0):
            raise ValueError(f"1/r_b + g_out must be positive at every node, got {node!r} S")
        if self.sign not in (1, -1):
            raise ValueError(f"sign must be +1 (path 1) or -1 (path 2), got {self.sign!r}")
        if _number("c_rf", self.c_rf) + _number("c_load", self.c_load) <= 0:
            raise ValueError("the RF node needs some capacitance (c_rf + c_load > 0)")
        if _number("f_lo", self.f_lo) <= 0:
            raise ValueError(f"f_lo must be positive, got {self.f_lo!r}")
        if not 0 < _number("duty", self.duty) <= 1 / PHASES:
            raise ValueError(f"duty must lie in (0, 0.25] so that no two switches overlap, got {self.duty!r}")
        object.__setattr__(self, "per_phase", values)

    @property
    def shift(self):
        """Ideal centre offset, signed: the I and Q cells act through their geometric mean."""
        values = self.per_phase
        return self.sign * math.sqrt(values["g_m"].prod()) / (2 * math.pi * values["c_b"].mean())


def _number(name, value, signed=False):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    if value < 0 and not signed:
        raise ValueError(f"{name} must not be negative, got {value!r}")
    return float(value)


def _phases(name, value, positive=False, signed=False):
    values = np.atleast_1d(np.asarray(value, dtype=object))
    if values.ndim != 1 or len(values) not in (1, PHASES):
        raise ValueError(f"{name} takes one value or one for each of the {PHASES} phases, got {value!r}")
    numbers = np.array([_number(name, item, signed) for item in values], dtype=float)
    if positive and np.any(numbers <= 0):
        raise ValueError(f"{name} must be positive, got {value!r}")
    return np.resize(numbers, PHASES)


def _cells(value):
    values = np.atleast_1d(np.asarray(value, dtype=object))
    if values.ndim != 1 or len(values) not in (1, 2):
        raise ValueError(f"g_m takes one value or one for each of the two cells, got {value!r}")
    return np.resize(np.array([_number("g_m", item) for item in values], dtype=float), 2)


def coupling(path):
    """Current into each baseband node per volt on each node, from the two gm cells.

    Each cell pushes G_m·(v+ − v−)/2 into one output and takes it from the other,
    so antiphase inputs of v give G_m·v into one node.
    """
    cell_i, cell_q = path.per_phase["g_m"] * path.sign / 2
    matrix = np.zeros((NODES, NODES))
    matrix[1, [0, 2]] = [-cell_i, cell_i]
    matrix[3, [0, 2]] = [cell_i, -cell_i]
    matrix[0, [1, 3]] = [cell_q, -cell_q]
    matrix[2, [1, 3]] = [-cell_q, cell_q]
    return matrix


def segments(path):
    """(closed switch or None, length in seconds) for one LO period, from LO1's rising edge."""
    period = 1 / path.f_lo
    on = path.duty * period
    off = period / PHASES - on
    pieces = []
    for phase in range(PHASES):
        pieces.append((phase, on))
        if off > period * 1e-9:
            pieces.append((None, off))
    return pieces


def system(path, closed):
    """State matrix and input vector of dv/dt = A·v + b·u for one switch state."""
    values = path.per_phase
    capacitance = np.append(values["c_b"] + values["c_node"], path.c_rf + path.c_load)
    conductance = np.zeros((NODES, NODES))
    for phase in range(PHASES):
        conductance[phase, phase] = 1 / values["r_b"][phase] + values["g_out"][phase]
    if closed is not None:
        g = 1 / values["r_switch"][closed]
        conductance[np.ix_([closed, RF], [closed, RF])] += [[g, -g], [-g, g]]
    drive = np.append(1 / values["r_b"], 0.0)
    return (coupling(path) - conductance) / capacitance[:, None], drive / capacitance


def response(path, offsets, sequence=None):
    """Complex gain from the baseband tone to RF at f_LO + offset, in the periodic steady state.

    The tone is u_k = a_k·exp(j·2π·offset·t) on input k, with a_k = j^(k−1) unless
    given, so a positive offset is the upper sideband. With v = y·exp(jωt) the
    state y is periodic, and w = y·exp(−jω_LO·t) carries the RF harmonic at
    f_LO + offset, whose running integral is the last state.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or not np.all(np.isfinite(offsets)):
        raise ValueError("offsets must be a 1-D array of finite frequencies")
    if sequence is None:
        sequence = 1j ** np.arange(PHASES)
    sequence = np.asarray(sequence, dtype=complex)
    if sequence.shape != (PHASES,) or not np.all(np.isfinite(sequence)):
        raise ValueError(f"sequence must hold {PHASES} finite amplitudes, got {sequence!r}")

    # Hold BLAS to one thread. On 7 by 7 matrices a pool of threads gains nothing, and on a loaded machine it
    # contends with the other work for every core.
    with threadpool_limits(limits=1, user_api="blas"):
        omega = 2 * np.pi * offsets
        lo = 2 * np.pi * path.f_lo
        size = NODES + 2
        count = len(offsets)

        # augmented state [w, e, q]
        propagator = np.broadcast_to(np.eye(size, dtype=complex), (count, size, size)).copy()
        for closed, length in segments(path):
            matrix, drive = system(path, closed)
            block = np.zeros((count, size, size), dtype=complex)
            block[:, :NODES, :NODES] = matrix
            block[:, range(NODES), range(NODES)] -= 1j * (omega[:, None] + lo)
            block[:, :NODES, NODES] = drive * np.append(sequence, 0.0)
            block[:, NODES, NODES] = -1j * lo
            block[:, NODES + 1, RF] = 1.0
            propagator = expm(block * length) @ propagator

        # periodic steady state: w(T) = w(0), e(T) = e(0) = 1
        monodromy = propagator[:, :NODES, :NODES]
        forced = propagator[:, :NODES, NODES]
        start = np.linalg.solve(np.eye(NODES) - monodromy, forced[..., None])[..., 0]
        integral = np.einsum("fn,fn->f", propagator[:, NODES + 1, :NODES], start) + propagator[:, NODES + 1, NODES]
        return integral * path.f_lo


def filter_response(path_1, path_2, offsets):
    """H1, H2 and the differential H_s = H1 − H2 at f_LO + offsets."""
    if path_1.sign != 1 or path_2.sign != -1:
        raise ValueError("path_1 must have sign +1 and path_2 sign -1")
    h1 = response(path_1, offsets)
    h2 = response(path_2, offsets)
    return h1, h2, h1 - h2


def conversion_gain():
    """|H| at the centre of an ideal path, the RF node holding each phase's sample for a quarter period."""
    return PHASES * math.sin(math.pi / PHASES) / math.pi
