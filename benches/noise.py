import math

import numpy as np

import modbench
import modulator

OUTPUT_BAND_HZ = 4e3
FLICKER_LOW_HZ = 1.0  # lowest frequency of the in-band 1/f, a reading every second
CHOP_DIVIDER = 8  # the first detector's chopper toggles every four cycles
TERMS = ["kT/Cs", "detector white", "detector 1/f", "sensor", "ramp source", "threshold", "VCM", "VREF"]


# SPECTRA

def band_rms(frequency, density, low, high):
    """rms of a one-sided density between two frequencies, by the trapezoid rule on its square.

    The band edges rarely fall on the sweep's points, so the square is interpolated (linear in log f) at both
    edges. Dropping the slices at the edges lost up to 11 % of a white band's power at 20 points a decade."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape or not 0 < low < high \
            or low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise modbench.BenchError(f"the noise spectrum does not cover {low:g} to {high:g} Hz")
    power = density ** 2
    inside = (frequency > low) & (frequency < high)
    f = np.concatenate(([low], frequency[inside], [high]))
    s = np.interp(np.log(f), np.log(frequency), power)
    if not np.all(np.isfinite(s)) or not np.all(np.isfinite(power[inside])):
        raise modbench.BenchError(f"the noise spectrum is not finite between {low:g} and {high:g} Hz")
    return float(math.sqrt(np.sum(0.5 * (s[1:] + s[:-1]) * np.diff(f))))


def filtered_rms(frequency, density, transfer, low, high):
    """rms of a density through the magnitude of a transfer given on the same frequencies."""
    density, transfer = np.asarray(density, dtype=float), np.asarray(transfer, dtype=float)
    if density.shape != transfer.shape:
        raise modbench.BenchError("a density and its transfer are not on the same frequencies")
    return band_rms(frequency, density * np.abs(transfer), low, high)


def white_and_flicker(frequency, density, top):
    """White density W (V/rtHz) and flicker coefficient K (V^2) of density^2 = W^2 + K/f, fitted up to `top`.

    The fit weighs every point by its own level, so the white floor is not set by the low-frequency end."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    inside = (frequency > 0) & (frequency <= top)
    if np.count_nonzero(inside) < 10 or not np.all(np.isfinite(density[inside])):
        raise modbench.BenchError("the detector spectrum is short or not finite below its band top")
    f, power = frequency[inside], density[inside] ** 2
    basis = np.column_stack([np.ones_like(f), 1.0 / f]) / power[:, None]
    (white_power, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    if white_power <= 0 or flicker < 0:
        raise modbench.BenchError("the detector spectrum is no white floor with a 1/f rise")
    return math.sqrt(white_power), float(flicker)


# DETECTOR 1/F

def chop_line_weights(lines, period=CHOP_DIVIDER):
    """Power |C_m|^2 of the lines m*fs/period of a chopper that is +1 for period/2 decisions and -1 for the rest.

    The detector sees the chopper only at its decisions, once a cycle, so the chopper is the sequence c_k of
    period P and its lines are C_m = (1/P) * sum over k of c_k exp(-2j pi m k / P). Half a period of +1 followed
    by half a period of -1 gives

        |C_m|^2 = 4 / (P^2 sin^2(pi m / P))   for odd m, 0 for even m

    which repeats every P lines and sums to 1 over one period. For m << P it tends to the continuous square
    wave's 4/(pi m)^2."""
    lines = np.asarray(lines)
    if period < 2 or period % 2 or not np.issubdtype(lines.dtype, np.integer) or np.any(lines < 0):
        raise ValueError("need an even period and whole line numbers")
    odd = lines % 2 == 1
    weights = np.zeros(lines.shape)
    weights[odd] = 4.0 / (period ** 2 * np.sin(math.pi * lines[odd] / period) ** 2)
    return weights


def chopped_residual_density(frequency, density, chop_hz, top, period=CHOP_DIVIDER):
    """Density left near DC (V^2/Hz, one-sided) when a source of density S (V/rtHz) is chopped and read once a
    decision, with decisions at fs = period * chop_hz.

    Sampling at the decisions folds S(f + k fs) onto f for every k, and the chop sequence moves each of those
    by m fs/period with weight |C_m|^2 (chop_line_weights). Near DC the two sums become one sum over every
    line of the chop frequency, both signs, which with S one-sided reads

        S_slow(0) = 2 * sum over odd m with m*chop_hz <= top of |C_m|^2 * S(m*chop_hz)^2

    The lines run up to the detector's noise band, not only below fs: lines near k*fs +- chop_hz keep the
    weight of the first line. For S^2 = K/f this is 2K/chop_hz * sum |C_m|^2/m, which grows with log(top),
    against 8/pi^2 * sum K/(m^3 chop_hz) for a chopper in continuous time. S is read on its sweep, linear in
    log f and log S."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if not chop_hz > 0 or not top >= chop_hz:
        raise ValueError("need a chop frequency inside the band")
    if frequency.size < 2 or frequency.shape != density.shape or frequency[0] > chop_hz \
            or frequency[-1] < top * (1 - 1e-9) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise modbench.BenchError(f"the chopped spectrum does not cover {chop_hz:g} to {top:g} Hz")
    lines = np.arange(1, int(top / chop_hz * (1 + 1e-12)) + 1, 2)
    power = np.exp(np.interp(np.log(lines * chop_hz), np.log(frequency), np.log(np.maximum(density, 1e-30) ** 2)))
    return float(2.0 * np.sum(chop_line_weights(lines, period) * power))


def detector_flicker_parts(frequency, chopped, unchopped, band, chop_hz=None, low=FLICKER_LOW_HZ,
                           output_band=OUTPUT_BAND_HZ):
    """(per decision, slow) of the detector's 1/f at its input, for the sources that the chopper modulates and
    for the rest, from their own 1/f densities (V/rtHz).

    A source outside the chopper (tail, threshold stage, NBIAS) counts as unchopped: above the output band per
    decision, below it slow, because oversampling does not reduce it. Chopped, the whole 1/f from `low` up is
    moved to the chop lines and counted per decision (the sinc3 notch at fs/8 takes far more of it than the
    per-decision noise gain assumes), and only the residual of chopped_residual_density over the output band is
    slow. Without a chopper both kinds count as unchopped."""
    if chop_hz is None:
        unchopped = np.hypot(chopped, unchopped)
        chopped = np.zeros_like(unchopped)
    parts = {"unchopped": (band_rms(frequency, unchopped, output_band, band),
                           band_rms(frequency, unchopped, low, output_band))}
    if chop_hz is None:
        parts["chopped"] = (0.0, 0.0)
    else:
        residual = chopped_residual_density(frequency, chopped, chop_hz, band)
        parts["chopped"] = (band_rms(frequency, chopped, low, band), math.sqrt(residual * (output_band - low)))
    return parts


def detector_flicker(detector, low=FLICKER_LOW_HZ, output_band=OUTPUT_BAND_HZ):
    """The detector's 1/f as one term, its chopped and unchopped parts taken together."""
    parts = detector_flicker_parts(detector["frequency"], detector["chopped"], detector["unchopped"],
                                   detector["band"], detector["chop_hz"], low, output_band)
    return tuple(modulator.combined(*[part[index] for part in parts.values()]) for index in (0, 1))


# TERMS

def sampled_difference(frequency, interval):
    """Magnitude of x(t) - x(t - interval) for a sinusoid of unit amplitude, 2*|sin(pi*f*interval)|."""
    return 2.0 * np.abs(np.sin(math.pi * np.asarray(frequency, dtype=float) * interval))


def reference_corner_hz(vr, ki):
    """Corner of the loaded Rref and its 0.1 uF."""
    return 1.0 / (2 * math.pi * vr / ki * modbench.CREF_F)


def ramp_slow(frequency, ramp_density, ratio_density, gain, rs, corner_hz, output_band=OUTPUT_BAND_HZ):
    """Slow in-band ramp-source noise at Z, with the gain G*Rs of the signal itself.

    Below the corner of Rref and its 0.1 uF, VREF follows kI, so only the noise of I - 4 kI counts there."""
    return gain * rs * modulator.combined(band_rms(frequency, ratio_density, frequency[0], corner_hz),
                                          band_rms(frequency, ramp_density, corner_hz, output_band))


def noise_terms(point, ref, detector, ramp, island, output_band=OUTPUT_BAND_HZ):
    """Every noise term at Z at one sensor value, as (per decision, slow) in volts.

    point: rs (Ohm), gain G, temp (C) and u (V at Z). ref: vr, ki, cs. detector: band (Hz), white (V/rtHz),
    frequency with the 1/f densities at its input (V/rtHz) of the chopped and the unchopped sources, and
    chop_hz (None when unchopped). ramp: frequency, the ramp current and I - 4 kI densities
    (A/rtHz). island: frequency, and at this sensor value the sensor's density at the detector input
    (V/rtHz) and the transfer from a current into O1 to the detector input (Ohm), from the first integrator
    held at its crossing; the threshold (VTH - VCM), VCM and VCM - VREF densities (V/rtHz), the transfer
    from VCM to the detector input, and vcm_interval (s) from the release of X to the latest crossing.

    Sensor and ramp per decision see the island's own RC and the detector's band together. The slow ramp
    term and VREF's slow gain term use the signal's own gain, G*Rs and u/Vr. X, B and VTH all follow VCM, so
    VCM reaches the decision only through the island's capacitance to ground, and only as its change from
    the release of X to the crossing. Its transfer is therefore taken times sampled_difference."""
    band, out = detector["band"], output_band
    f = island["frequency"]
    if not np.array_equal(f, ramp["frequency"]):
        raise modbench.BenchError("the island and ramp spectra have different frequencies")
    corner_hz = reference_corner_hz(ref["vr"], ref["ki"])
    vcm_transfer = np.asarray(island["vcm_transfer"]) * sampled_difference(f, island["vcm_interval"])
    return {
        "kT/Cs": (modulator.kt_c_rms(point["temp"], ref["cs"]), 0.0),
        "detector white": (detector["white"] * math.sqrt(band), 0.0),
        "detector 1/f": detector_flicker(detector, output_band=out),
        "sensor": (band_rms(f, island["sensor"], out, band), 0.0),
        "ramp source": (filtered_rms(f, ramp["ramp"], island["ramp_transfer"], out, band),
                        ramp_slow(f, ramp["ramp"], ramp["ratio"], point["gain"], point["rs"], corner_hz, out)),
        "threshold": (band_rms(f, island["threshold"], out, band), band_rms(f, island["threshold"], f[0], out)),
        "VCM": (filtered_rms(f, island["vcm"], vcm_transfer, out, band),
                filtered_rms(f, island["vcm"], vcm_transfer, f[0], out)),
        "VREF": (band_rms(f, island["vref"], out, band),
                 point["u"] / ref["vr"] * band_rms(f, island["vref"], corner_hz, out)),
    }


def worst_terms(terms_by_point):
    """Each term's per-decision and slow parts, each the largest over the sensor values."""
    if not terms_by_point:
        raise ValueError("no sensor value to take the worst over")
    names = list(terms_by_point[0])
    if any(list(terms) != names for terms in terms_by_point):
        raise ValueError("the sensor values do not carry the same terms")
    return {name: (max(terms[name][0] for terms in terms_by_point), max(terms[name][1] for terms in terms_by_point))
            for name in names}


def noise_rows(terms):
    """Each term's per-decision and slow parts with its share at the decimator output, and their total."""
    rows = {name: {"decision": decision, "slow": slow, "output": modulator.output_rms(decision, slow)}
            for name, (decision, slow) in terms.items()}
    decision = modulator.combined(*[row["decision"] for row in rows.values()])
    slow = modulator.combined(*[row["slow"] for row in rows.values()])
    rows["total"] = {"decision": decision, "slow": slow, "output": modulator.output_rms(decision, slow)}
    return rows
