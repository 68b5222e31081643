import hashlib
import math

import numpy as np

import sinc3

A2 = 0.25  # Cs2/Cf2 of the second integrator
BOLTZMANN = 1.380649e-23


def generator(seed_name):
    """Random generator seeded from a readable name, so that a run can be repeated from its log."""
    digest = hashlib.sha256(seed_name.encode()).digest()
    return np.random.default_rng(int.from_bytes(digest[:8], "little"))


# LOOP

def run(u_over_vr, cycles, decision_rms=0.0, rng=None, a2=A2):
    """Bit stream of the loop, with a white error of `decision_rms` (units of Vr) added at Z in every decision.

    X1[n] = X1[n-1] + u + e[n] - v[n-2]
    X2[n] = X2[n-1] + a2 (X1[n] - 2 v[n-1])
    q[n] = X2[n] > 0, v = 2q - 1
    """
    if cycles < 1:
        raise ValueError("need at least one cycle")
    if decision_rms > 0:
        if rng is None:
            raise ValueError("a noisy run needs a seeded generator")
        error = (decision_rms * rng.standard_normal(cycles)).tolist()
    else:
        error = [0.0] * cycles
    u = float(u_over_vr)
    bits = bytearray(cycles)
    x1 = x2 = 0.0
    v_two_back = v_one_back = -1.0
    for n in range(cycles):
        x1 += u + error[n] - v_two_back
        x2 += a2 * (x1 - 2.0 * v_one_back)
        q = x2 > 0.0
        bits[n] = q
        v_two_back, v_one_back = v_one_back, (1.0 if q else -1.0)
    return np.frombuffer(bytes(bits), dtype=np.uint8).astype(np.int64)


def ideal_mean(u_over_vr):
    return 0.5 * (1.0 + u_over_vr)


def reading(bits, drop=0):
    """Plain mean of the bit stream after `drop` bits."""
    bits = np.asarray(bits)[drop:]
    if bits.size == 0:
        raise ValueError("no bits left to read")
    return float(bits.mean())


# NOISE TERMS

def kt_c_rms(temp_c, capacitance):
    """rms of the kT/C sampled on a capacitor, in V."""
    return math.sqrt(BOLTZMANN * (temp_c + 273.15) / capacitance)


def thermal_rms(temp_c, resistance, band_hz):
    """rms of the 4kTR noise of a resistor through a noise band, in V."""
    return math.sqrt(4.0 * BOLTZMANN * (temp_c + 273.15) * resistance * band_hz)


def combined(*terms):
    return math.sqrt(sum(term * term for term in terms))


# RESOLUTION

def output_rms(decision_rms, slow_rms=0.0, osr=sinc3.OSR):
    """rms at the decimator output of a white error per decision and a slow in-band term, same units."""
    return math.sqrt(decision_rms ** 2 * sinc3.noise_gain(osr) + slow_rms ** 2)


def resolution_bits(span, sigma):
    """rms-noise-equivalent resolution of a reading of span `span` and noise `sigma` (same units)."""
    if span <= 0 or sigma <= 0:
        raise ValueError("span and noise must be positive")
    return math.log2(span / (sigma * math.sqrt(12.0)))


def estimated_resolution(span_at_z, decision_rms, slow_rms=0.0):
    """Resolution from the noise terms alone, all at Z in the same units."""
    return resolution_bits(span_at_z, output_rms(decision_rms, slow_rms))


def simulated_readings(u_over_vr, decision_rms, slow_rms, rng, outputs=4096, osr=sinc3.OSR):
    """Decimated readings of a noisy run, with the slow term (units of Vr at Z) added to each output word."""
    cycles = (outputs + sinc3.ORDER - 1) * osr
    bits = run(u_over_vr, cycles, decision_rms, rng)
    words = sinc3.readings(bits, osr)
    if slow_rms > 0:
        words = words + 0.5 * slow_rms * rng.standard_normal(words.size)
    return words


def simulated_resolution(u_over_vr, decision_rms, slow_rms=0.0, seed_name="obelus", outputs=4096):
    """Readings, output noise and resolution of the loop at each input, from bit streams through the sinc3.

    Inputs and noise are in units of Vr at Z. Every input gets its own generator, named after the seed and its
    index, so that adding a point leaves the others unchanged."""
    u_over_vr = np.atleast_1d(np.asarray(u_over_vr, dtype=float))
    decision_rms = np.broadcast_to(np.asarray(decision_rms, dtype=float), u_over_vr.shape)
    means, sigmas = [], []
    for index, (u, rms) in enumerate(zip(u_over_vr, decision_rms)):
        words = simulated_readings(u, rms, slow_rms, generator(f"{seed_name}/{index}"), outputs)
        means.append(float(words.mean()))
        sigmas.append(float(words.std(ddof=1)))
    means, sigmas = np.array(means), np.array(sigmas)
    span = float(means.max() - means.min())
    bits = np.array([resolution_bits(span, sigma) for sigma in sigmas])
    return {"means": means, "sigmas": sigmas, "span": span, "bits": bits, "resolution_bits": float(bits.min())}


# LINEARITY AND GAIN

def straight_line_deviation_pct(rs, readings):
    """Largest deviation of the readings from their least-squares line, in % of their span."""
    rs, readings = np.asarray(rs, dtype=float), np.asarray(readings, dtype=float)
    if rs.size < 3 or rs.size != readings.size:
        raise ValueError("need at least three readings, one for each sensor value")
    slope, intercept = np.polyfit(rs, readings, 1)
    span = abs(readings[np.argmax(rs)] - readings[np.argmin(rs)])
    if span == 0:
        raise ValueError("the readings do not move with the sensor")
    return float(100.0 * np.max(np.abs(readings - (slope * rs + intercept))) / span)


def gain_error_pct(rs, readings, k, rref):
    """Fitted slope of the readings against Rs, against the ideal 1/(2 k Rref), in %."""
    slope = np.polyfit(np.asarray(rs, dtype=float), np.asarray(readings, dtype=float), 1)[0]
    return float(100.0 * (slope * 2.0 * k * rref - 1.0))
