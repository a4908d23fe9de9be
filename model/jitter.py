"""Phase noise of the loop's sources at the 2.4 GHz output and the random jitter it integrates to.

Spectra are one-sided, and L(f) is the single-sideband phase noise in linear units (1/Hz), half the phase spectrum.
"""

import math

import numpy

OUTPUT_HZ = 2.4e9
VCO_HZ = 4.8e9
REFERENCE_HZ = 150e6
RATIO = 32
BAND = (10e3, 40e6)
SOURCES = ("pump", "filter", "reference", "dividers", "vco", "ilfd")


class JitterError(ValueError):
    pass


def grid(points_per_decade=40, band=BAND):
    """Log-spaced offsets that cover the band exactly at both ends."""
    decades = math.log10(band[1] / band[0])
    count = max(2, int(math.ceil(decades * points_per_decade)) + 1)
    return numpy.logspace(math.log10(band[0]), math.log10(band[1]), count)


def checked(values, name, positive=False):
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise JitterError(f"{name}: two values at least are needed")
    if not numpy.all(numpy.isfinite(values)):
        raise JitterError(f"{name}: holds a value that is not finite")
    if numpy.any(values < 0) or (positive and numpy.any(values == 0)):
        raise JitterError(f"{name}: holds a negative{' or zero' if positive else ''} value")
    return values


def interpolated(frequencies, measured_frequencies, spectrum, name):
    """A measured spectrum at other offsets, linear in log-log; the measurement must cover them."""
    measured_frequencies = checked(measured_frequencies, f"{name} frequencies", positive=True)
    spectrum = checked(spectrum, name, positive=True)
    if len(measured_frequencies) != len(spectrum):
        raise JitterError(f"{name}: {len(measured_frequencies)} frequencies but {len(spectrum)} values")
    if numpy.any(numpy.diff(measured_frequencies) <= 0):
        raise JitterError(f"{name}: frequencies must rise")
    frequencies = numpy.asarray(frequencies, dtype=float)
    if frequencies[0] < measured_frequencies[0] * (1 - 1e-9) or frequencies[-1] > measured_frequencies[-1] * (1 + 1e-9):
        raise JitterError(f"{name}: measured from {measured_frequencies[0]:.3g} to {measured_frequencies[-1]:.3g} Hz, "
                          f"which does not cover {frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz")
    return numpy.exp(numpy.interp(numpy.log(frequencies), numpy.log(measured_frequencies), numpy.log(spectrum)))


def windowed(frequencies, measured_frequencies, spectrum, on_time_s, rate_hz=REFERENCE_HZ, harmonics=4000):
    """Spectrum at low offsets of a noise current that flows only for on_time_s in every period of rate_hz.

    Noise slow against the window passes as its mean, so scaled by the square of the duty, and every band near a
    harmonic of the rate folds down weighted by the window's sinc. A white spectrum comes out scaled by the duty.
    Above the measured frequencies the spectrum is taken as flat at its last value.
    """
    duty = on_time_s * rate_hz
    if not 0 < duty < 1:
        raise JitterError(f"an on-time of {on_time_s:.3g} s does not fit a period of {1 / rate_hz:.3g} s")
    slow = interpolated(frequencies, measured_frequencies, spectrum, "windowed noise")
    measured_frequencies = numpy.asarray(measured_frequencies, dtype=float)
    orders = numpy.arange(1, harmonics + 1)
    bands = orders * rate_hz
    logs = numpy.interp(numpy.log(numpy.clip(bands, measured_frequencies[0], measured_frequencies[-1])),
                        numpy.log(measured_frequencies), numpy.log(numpy.asarray(spectrum, dtype=float)))
    weights = numpy.sinc(orders * duty) ** 2
    folded = 2 * duty ** 2 * float(numpy.sum(weights * numpy.exp(logs)))
    # the harmonics beyond the last, where sin^2 averages a half
    tail = float(numpy.exp(logs[-1])) / (math.pi ** 2 * harmonics)
    return duty ** 2 * slow + folded + tail


# loop transfer functions

def open_loop(frequencies, charge_gain_a, vco_gain_hz_per_v, impedances, ratio=RATIO, reference_hz=REFERENCE_HZ):
    """G at each offset from the pump's charge gain (A), the VCO gain (Hz/V) and the filter's transimpedance."""
    if not charge_gain_a > 0 or not vco_gain_hz_per_v > 0:
        raise JitterError("the charge gain and the VCO gain must be positive")
    frequencies = checked(frequencies, "frequencies", positive=True)
    impedances = numpy.asarray(impedances, dtype=complex)
    if impedances.shape != frequencies.shape or not numpy.all(numpy.isfinite(impedances)):
        raise JitterError("every frequency needs a finite impedance")
    s = 2j * math.pi * frequencies
    detector = charge_gain_a / (2 * math.pi)
    return detector * impedances * 2 * math.pi * vco_gain_hz_per_v / (s * ratio) * numpy.exp(-s / (2 * reference_hz))


def closed(gain):
    return numpy.abs(gain / (1 + gain)) ** 2


def error(gain):
    return numpy.abs(1 / (1 + gain)) ** 2


def injection_high_pass(frequencies, half_width_hz):
    """|H|^2 of an injection-locked oscillator's own phase noise, suppressed inside the locking half-width."""
    if not half_width_hz > 0:
        raise JitterError("the locking half-width must be positive")
    frequencies = numpy.asarray(frequencies, dtype=float)
    return frequencies ** 2 / (frequencies ** 2 + half_width_hz ** 2)


def lock_half_width(below_pct, above_pct, carrier_hz=OUTPUT_HZ):
    """The narrower side of the locking range in Hz, which suppresses the CCMILFD's own noise least."""
    widths = [below_pct, above_pct]
    if not all(isinstance(w, (int, float)) and math.isfinite(w) and w > 0 for w in widths):
        raise JitterError(f"locking half-widths must be positive, not {below_pct} and {above_pct}")
    return min(widths) / 100 * carrier_hz


# sources at the output

def edge_source(frequencies, gain, edge_psd_s2, output_hz=OUTPUT_HZ):
    """An edge-time spectrum (s^2/Hz) at the PFD's reference or feedback input; N G/(1+G) in phase is G/(1+G) in
    time, so the output's phase is its own frequency times the filtered time error."""
    edge_psd_s2 = checked(numpy.broadcast_to(edge_psd_s2, numpy.shape(frequencies)), "edge-time spectrum")
    return (2 * math.pi * output_hz) ** 2 * edge_psd_s2 * closed(gain) / 2


def white_edges(edge_jitter_s, rate_hz=REFERENCE_HZ):
    """Spectrum (s^2/Hz) of independent edge errors of one rms value, one edge a reference period."""
    if not (math.isfinite(edge_jitter_s) and edge_jitter_s >= 0):
        raise JitterError(f"edge jitter must be a finite number, not {edge_jitter_s}")
    return 2 * edge_jitter_s ** 2 / rate_hz


def pump_source(frequencies, gain, current_psd_a2, charge_gain_a, ratio=RATIO, vco_hz=VCO_HZ, output_hz=OUTPUT_HZ):
    """Output current noise (A^2/Hz, already weighted by the time it flows), referred to the detector's input by
    Kpd and brought to the VCO by N G/(1+G)."""
    current_psd_a2 = checked(current_psd_a2, "pump current spectrum")
    detector = charge_gain_a / (2 * math.pi)
    vco_phase = current_psd_a2 / detector ** 2 * ratio ** 2 * closed(gain)
    return vco_phase * (output_hz / vco_hz) ** 2 / 2


def filter_source(frequencies, gain, voltage_psd_v2, vco_gain_hz_per_v, vco_hz=VCO_HZ, output_hz=OUTPUT_HZ):
    """Noise on vctrl (V^2/Hz) with the loop open, through Kvco/s and closed by 1/(1+G)."""
    voltage_psd_v2 = checked(voltage_psd_v2, "filter voltage spectrum")
    frequencies = numpy.asarray(frequencies, dtype=float)
    vco_phase = (vco_gain_hz_per_v / frequencies) ** 2 * voltage_psd_v2 * error(gain)
    return vco_phase * (output_hz / vco_hz) ** 2 / 2


def oscillator_ssb(frequencies, white_dbc_1mhz, flicker_corner_hz):
    """L(f) of a free-running oscillator from its 1/f^2 level at 1 MHz and its 1/f^3 corner."""
    if not (math.isfinite(white_dbc_1mhz) and math.isfinite(flicker_corner_hz) and flicker_corner_hz >= 0):
        raise JitterError(f"oscillator noise must be finite, not {white_dbc_1mhz} dBc/Hz and {flicker_corner_hz} Hz")
    frequencies = numpy.asarray(frequencies, dtype=float)
    return 10 ** (white_dbc_1mhz / 10) * (1e6 / frequencies) ** 2 * (1 + flicker_corner_hz / frequencies)


def vco_source(frequencies, gain, free_ssb, half_width_hz, vco_hz=VCO_HZ, output_hz=OUTPUT_HZ):
    """The VCO's free-running L at its own carrier, high-passed by the loop, divided down and low-passed by the
    CCMILFD's locking."""
    free = checked(free_ssb, "vco phase noise", positive=True)
    followed = 1 - injection_high_pass(frequencies, half_width_hz)
    return free * error(gain) * (output_hz / vco_hz) ** 2 * followed


def ilfd_source(frequencies, free_ssb, half_width_hz):
    """The CCMILFD's own free-running L, suppressed inside its locking half-width."""
    return checked(free_ssb, "ccmilfd phase noise", positive=True) * injection_high_pass(frequencies, half_width_hz)


# integration

def integral(frequencies, ssb, band=BAND):
    """Integral of L over the band, exact for a spectrum that is a power law between grid points."""
    frequencies = checked(frequencies, "frequencies", positive=True)
    ssb = checked(ssb, "phase noise", positive=True)
    if len(frequencies) != len(ssb):
        raise JitterError(f"{len(frequencies)} frequencies but {len(ssb)} phase noise values")
    if numpy.any(numpy.diff(frequencies) <= 0):
        raise JitterError("frequencies must rise")
    if frequencies[0] > band[0] * (1 + 1e-9) or frequencies[-1] < band[1] * (1 - 1e-9):
        raise JitterError(f"the spectrum does not cover {band[0]:.3g} to {band[1]:.3g} Hz")
    inside = (frequencies >= band[0] * (1 - 1e-9)) & (frequencies <= band[1] * (1 + 1e-9))
    f, level = frequencies[inside], ssb[inside]
    total = 0.0
    for f1, f2, l1, l2 in zip(f, f[1:], level, level[1:]):
        slope = math.log(l2 / l1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += l1 * f1 * math.log(f2 / f1)
        else:
            total += l1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def rms_jitter(frequencies, ssb, carrier_hz=OUTPUT_HZ, band=BAND):
    """sigma_t = sqrt(2 * integral of L) / (2 pi f0), in seconds."""
    return math.sqrt(2 * integral(frequencies, ssb, band)) / (2 * math.pi * carrier_hz)


def dbc(ssb):
    return 10 * numpy.log10(ssb)


def at(frequencies, ssb, offset_hz):
    """L in dBc/Hz at one offset inside the grid, linear in log-log."""
    frequencies = numpy.asarray(frequencies, dtype=float)
    if not frequencies[0] <= offset_hz <= frequencies[-1]:
        raise JitterError(f"{offset_hz:.3g} Hz lies outside the spectrum")
    return float(numpy.interp(math.log(offset_hz), numpy.log(frequencies), dbc(ssb)))


def budget(frequencies, contributions, band=BAND, required=SOURCES):
    """The total spectrum and the jitter of each source and of the total; every required source must be there."""
    missing = [name for name in required if name not in contributions]
    if missing:
        raise JitterError(f"no phase noise for {', '.join(missing)}")
    frequencies = checked(frequencies, "frequencies", positive=True)
    spectra = {name: checked(contributions[name], f"{name} phase noise", positive=True) for name in contributions}
    total = sum(spectra.values())
    jitter = {name: rms_jitter(frequencies, spectrum, band=band) for name, spectrum in spectra.items()}
    jitter["total"] = rms_jitter(frequencies, total, band=band)
    return total, jitter
