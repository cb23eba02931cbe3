# ----------------------------------------------------------------------------
# margin.py    read margin and failing-bit probability of SIRTEN
# ----------------------------------------------------------------------------
"""Read margin of one SIRTEN bit at sense enable.

A read releases the precharged read bitline RBL at VDD, and the selected
word's ground RWLM falls. A cell storing 1 then sinks its read current
through its two-transistor port, a cell storing 0 only the leakage of its
off data gate. The latch compares the bitline with VREF at SAE, a time t_s
after RWLM falls.

Read current near threshold, with the bitline at V and the word ground at g::

    I(V, g) = I0 * (1 + lambda * (V - VDD)) * exp(-g / V_g)

lambda is the drain sensitivity of the port and V_g the slope with which
a raised word ground cuts the current. The word ground of a word with n
ones settles where the n cell currents meet the driver's conductance::

    n * I(VDD, g) = G_word * g

The bitline starts a step V_k above VDD, the kick of its precharge
device's gate as the precharge is released. Of total capacitance C (array,
precharge, mux and latch input), it then discharges as::

    C dV/dt = -I(V, g)

    V(t_s) = V0 - (1 / lambda) * (1 - exp(-lambda * I0' * t_s / C))

with V0 = VDD + V_k and I0' = k_t * I0 * (1 + lambda * V_k) * exp(-g / V_g),
which tends to V0 - I0' t_s / C as lambda goes to 0. t_s runs from the
word ground's fall to within 10% of its settled level, since the read node
between the two port devices first gives up its precharge, to SAE. k_t is the
read current averaged over that window, in a transient of row driver
slices each with its word's four cells, against the DC current at the
solved word ground. It holds what the DC figures miss: the word ground
kicked above VDD as WSE rises, and the read node that then falls and
couples the data gate's gate q down, which only the weak pull-up restores.
A cell storing 0 leaves::

    V(t_s) = V0 - I_leak * t_s / C

The differential at SAE is D = V(t_s) - VREF. A 1 is read right when
D + Z < 0, a 0 when D + Z > 0, where Z is the latch's input-referred
error: the residual offset after calibration plus its noise.
"""

import math
from dataclasses import dataclass

import numpy as np

# A cell this many sigma weak in read current sets the sensing budget
WEAK_SIGMA = 4.75

# Integration grid of the failing-bit probability, in sigma of ln I
GRID_SIGMA  = 8.0
GRID_POINTS = 4001


# ============================================================================
# Parameters
# ============================================================================

@dataclass(frozen=True)
class Cell:
    """Read port of the median cell and the spreads of its currents."""
    read_current: float        # I0, A, median over the instances
    read_sigma_ln: float       # sigma of ln I0
    drain_slope: float         # lambda, 1/V
    ground_slope: float        # V_g, V
    leak_current: float        # I_leak, A, median
    leak_sigma_ln: float       # sigma of ln I_leak
    dynamic: float = 1.0       # k_t


@dataclass(frozen=True)
class Bitline:
    vdd: float                 # V
    vref: float                # V
    kick: float                # V_k, V
    capacitance: float         # C, F
    sense_time: float          # t_s, RWLM within 10% of its level to SAE, s
    word_conductance: float    # G_word, S


@dataclass(frozen=True)
class Latch:
    offset_mean: float         # V, mean of the calibrated residual
    offset_sigma: float        # V, spread of the calibrated residual
    noise_sigma: float         # V rms, estimate from .noise

    @property
    def error_sigma(self):
        return math.hypot(self.offset_sigma, self.noise_sigma)


# ============================================================================
# Bitline at SAE
# ============================================================================

def word_ground(cell, line, ones, current=None):
    """g that solves ones * I(VDD, g) = G_word * g, by bisection."""
    current = cell.read_current if current is None else current
    if ones == 0:
        return 0.0
    low, high = 0.0, line.vdd
    for _ in range(60):
        middle = (low + high) / 2
        sunk = ones * current * math.exp(-middle / cell.ground_slope)
        if sunk > line.word_conductance * middle:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def discharged(cell, line, current, ones=4):
    """V(t_s) of a bitline read through a cell of read current I0 = current."""
    ground = word_ground(cell, line, ones)
    start = cell.dynamic * current * (1 + cell.drain_slope * line.kick) * math.exp(-ground / cell.ground_slope)
    swing = start * line.sense_time / line.capacitance
    if cell.drain_slope * swing < 1e-9:
        return line.vdd + line.kick - swing
    return line.vdd + line.kick - (1 - math.exp(-cell.drain_slope * swing)) / cell.drain_slope


def held(line, leak):
    """V(t_s) of a bitline whose cell stores 0."""
    return line.vdd + line.kick - leak * line.sense_time / line.capacitance


def differentials(cell, line):
    """D = V(t_s) - VREF for the median 1, the median 0 and a weak 1, in V."""
    weak = cell.read_current * math.exp(-WEAK_SIGMA * cell.read_sigma_ln)
    return {
        "discharge": discharged(cell, line, cell.read_current) - line.vref,
        "hold":      held(line, cell.leak_current) - line.vref,
        "weak":      discharged(cell, line, weak) - line.vref,
    }


# ============================================================================
# Failing-bit probability
# ============================================================================

def normal_cdf(x):
    return 0.5 * math.erfc(-x / math.sqrt(2))


def fail_probability(cell, line, latch):
    """Probability that a bit reads wrong, for the worse of its two values.

    The cell's current is lognormal, x standard normal::

        P1 = integral phi(x) * Phi((D1(I0 exp(sigma x)) + mu_Z) / sigma_Z) dx
        P0 = integral phi(x) * Phi(-(D0(I_leak exp(sigma x)) + mu_Z) / sigma_Z) dx

    with Z = offset + noise, normal with mean mu_Z and sigma_Z the root sum
    of squares of the residual's spread and the noise.
    """
    x = np.linspace(-GRID_SIGMA, GRID_SIGMA, GRID_POINTS)
    weight = np.exp(-x * x / 2) / math.sqrt(2 * math.pi)
    step = x[1] - x[0]
    spread = latch.error_sigma
    if spread <= 0:
        raise ValueError("the latch error has no spread")

    one = [normal_cdf((discharged(cell, line, cell.read_current * math.exp(cell.read_sigma_ln * k))
                       - line.vref + latch.offset_mean) / spread) for k in x]
    zero = [normal_cdf(-(held(line, cell.leak_current * math.exp(cell.leak_sigma_ln * k))
                         - line.vref + latch.offset_mean) / spread) for k in x]
    return max(float(np.sum(weight * one) * step), float(np.sum(weight * zero) * step))


# ============================================================================
# Agreement with the transistors
# ============================================================================

def error_pct(model, simulated):
    """Worst relative error of the model's differentials, in %, over the
    cases that both give. A case missing from either side is an error."""
    if not simulated or set(simulated) - set(model):
        raise KeyError(f"no model figure for {sorted(set(simulated) - set(model)) or 'any case'}")
    worst = 0.0
    for case, figure in simulated.items():
        if figure == 0:
            raise ValueError(f"{case}: the simulated differential is 0, so no relative error")
        worst = max(worst, 100 * abs(model[case] - figure) / abs(figure))
    return worst
