# ----------------------------------------------------------------------------
# fit.py    model parameters from block runs
# ----------------------------------------------------------------------------
"""Parameters of the read-margin model, each from the figures of one run.

Currents spread lognormally between instances, so a spread is the median
and the standard deviation of ln I. The slopes of the read current follow
from the medians at two bitline voltages and at two word grounds::

    lambda = (I(VDD) - I(VDD - dV)) / (dV * I(VDD))
    V_g    = dg / ln(I(g = 0) / I(g = dg))

A capacitance is the charge of a known sink over the swing it took::

    C = I_sink * (t_end - t_start) / (V_start - V_end)
"""

import math

import numpy as np

# Fewer instances than this give no usable sigma
LEAST_INSTANCES = 20


def _currents(values, what):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < LEAST_INSTANCES:
        raise ValueError(f"{what}: {values.size} instances, at least {LEAST_INSTANCES} needed")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"{what}: every current must be finite and flow into the cell")
    return values


def lognormal(values, what="currents"):
    """(median, sigma of ln) of a set of positive currents."""
    logs = np.log(_currents(values, what))
    return float(np.exp(np.mean(logs))), float(np.std(logs, ddof=1))


def drain_slope(at_vdd, below, step):
    """lambda from the median read currents at VDD and at VDD - step."""
    if step <= 0:
        raise ValueError("the bitline step must be positive")
    high = lognormal(at_vdd, "read current at VDD")[0]
    low = lognormal(below, "read current below VDD")[0]
    return (high - low) / (step * high)


def ground_slope(at_zero, raised, step):
    """V_g from the median read currents with the word ground at 0 and at step."""
    full = lognormal(at_zero, "read current, ground at 0 V")[0]
    cut = lognormal(raised, "read current, ground raised")[0]
    if step <= 0 or cut >= full:
        raise ValueError("a raised word ground must cut the read current")
    return step / math.log(full / cut)


def dynamic(averaged, median, ground, slope):
    """k_t, the median read current averaged over the sense window in a
    transient against the DC median at the solved word ground."""
    return lognormal(averaged, "read current in the window")[0] / (median * math.exp(-ground / slope))


def conductance(current, step):
    """G of the word ground driver from its current at a small voltage."""
    if step <= 0 or not current > 0:
        raise ValueError("the word ground driver must sink current at a positive step")
    return current / step


def capacitance(sink, start, end, swing):
    """C from the time a constant sink took over a swing."""
    if sink <= 0 or swing <= 0 or not end > start:
        raise ValueError("the sink, the swing and the time must all be positive")
    return sink * (end - start) / swing


def offset(residuals):
    """rms of the calibrated residuals about 0, in V.

    The search is centred by its half-LSB unit, so a mean of a few samples
    would be noise. The rms about 0 keeps any true mean in the spread."""
    values = np.asarray(residuals, dtype=float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
        raise ValueError("at least two finite residual offsets are needed")
    return float(np.sqrt(np.mean(values ** 2)))
