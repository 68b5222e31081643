"""Measurements on ngspice waveforms of the modulator."""

import numpy as np

MCLK_HZ = 8.192e6
SLOT_S = 1.0 / MCLK_HZ
CYCLE_S = 8 * SLOT_S


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked for."""


# WAVEFORM FILES

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, one time axis, as a dict of arrays."""
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if raw.shape[0] < 2 or raw.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns, found {raw.shape[1]}")
    time = raw[:, 0]
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(raw)):
        raise MeasureError(f"{path}: time not increasing or values not finite")
    return {"time": time, **{name: raw[:, 2 * k + 1] for k, name in enumerate(names)}}


def sample(time, value, at):
    """Linear interpolation of a waveform at the instants `at`, which must lie inside it."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.min() < time[0] or at.max() > time[-1]:
        raise MeasureError("sample instant outside the waveform")
    return np.interp(at, time, value)


def mean_over(time, value, start, stop):
    """Time average of a waveform between two instants (trapezoidal)."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("averaging window outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate((sample(time, value, start), value[inside], sample(time, value, stop)))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


# BIT STREAM

def bits_from_wave(time, bit_wave, first_s0, cycles, vdd, slot=3.5):
    """Bits read from BIT at `slot` slots into each cycle, thresholded at vdd/2.

    A sample within 10 % of vdd of the threshold is no valid logic level."""
    at = first_s0 + np.arange(cycles) * CYCLE_S + slot * SLOT_S
    levels = sample(time, bit_wave, at)
    if np.any(np.abs(levels - vdd / 2) < 0.4 * vdd):
        raise MeasureError("BIT is not at a logic level at a sampling instant")
    return (levels > vdd / 2).astype(int)


def triangular_weights(count):
    """Triangular window of `count` taps, normalised to a sum of one."""
    if count < 2:
        raise MeasureError("a window needs at least two bits")
    ramp = np.arange(1, count + 1, dtype=float)
    weights = np.minimum(ramp, ramp[::-1])
    return weights / weights.sum()


def windowed_mean(bits, drop, count):
    """Mean of `count` bits after the first `drop`, under a triangular window."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) < drop + count:
        raise MeasureError(f"need {drop + count} bits, have {bits.size}")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("bits must be 0 or 1")
    return float(np.dot(triangular_weights(count), bits[drop:drop + count]))


# SUPPLY POWER

def supply_power_uw(time, supply_current, vdd, start, stop, bench_current=0.0):
    """Mean power drawn from VDD over a window, in uW.

    ngspice reports a source's current flowing into its positive node, so a supply that delivers power reads
    negative. The bench's bias current, drawn from the same supply, is added."""
    current = -mean_over(time, supply_current, start, stop)
    return (current + bench_current) * vdd * 1e6


# REFERENCE

def solve_vr(ki_amps, switched_siemens, rref_ohm):
    """Loaded reference voltage Vr = kI*Rref / (1 + Rref*g), where g*Vr is the mean current that Cs returns."""
    if ki_amps <= 0 or rref_ohm <= 0 or switched_siemens < 0:
        raise MeasureError("kI and Rref must be positive and the switched conductance not negative")
    return ki_amps * rref_ohm / (1.0 + rref_ohm * switched_siemens)


def switched_conductance(pin_current_mean, ki_amps, vr_volts):
    """Conductance g of Cs seen by VREF, from the pin's mean sink current and kI: g*Vr = kI - I_pin."""
    if vr_volts <= 0:
        raise MeasureError("Vr must be positive")
    return (ki_amps - pin_current_mean) / vr_volts


# CHARGE BALANCE

def charge_balanced_mean(bits, state_start, state_end, vr):
    """Mean of a uniform window of bits, made exact by the first integrator's state at both ends.

    Over N transfers X1 moves by N*u - sum(v), with v = 2*bit - 1 and X1 in units of Vr, so the reading
    (1 + u)/2 is the plain mean plus the state's move over 2*N*Vr."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 2:
        raise MeasureError("a window needs at least two bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("bits must be 0 or 1")
    if not vr > 0:
        raise MeasureError("Vr must be positive")
    return float(bits.mean() + (state_end - state_start) / (2 * bits.size * vr))

