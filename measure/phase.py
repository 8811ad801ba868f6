"""Stability margins of a loop gain."""

import math

from measure.sweep import MeasureError, read_columns


class PhaseError(MeasureError):
    """A loop gain that can't give a phase margin."""


def read_loop_gain(path):
    """Read a wrdata file of a complex loop gain into frequency, real and imaginary lists."""
    try:
        return tuple(read_columns(path, 3, exact=True))
    except PhaseError:
        raise
    except MeasureError as error:
        raise PhaseError(str(error)) from error


def unwrapped_phase(reals, imags):
    """Phase in degrees, unwrapped from the first sample on."""
    phases = []
    for real, imag in zip(reals, imags):
        phase = math.degrees(math.atan2(imag, real))
        if phases:
            while phase - phases[-1] > 180:
                phase -= 360
            while phase - phases[-1] < -180:
                phase += 360
        phases.append(phase)
    return phases


def _check(freqs, reals, imags):
    if not len(freqs) == len(reals) == len(imags):
        raise PhaseError("columns differ in length")
    if len(freqs) < 2:
        raise PhaseError("fewer than two frequencies")
    for value in list(freqs) + list(reals) + list(imags):
        if not math.isfinite(value):
            raise PhaseError("value is not finite")
    if freqs[0] <= 0:
        raise PhaseError("frequency is not positive")
    if any(later <= earlier for earlier, later in zip(freqs, freqs[1:])):
        raise PhaseError("frequency is not increasing")


def polar(freqs, reals, imags):
    """Magnitude in dB and unwrapped phase in degrees of a checked negative-feedback loop.

    The loop must have a gain above unity and a phase within 90 degrees of zero at its first
    sample, as a negative-feedback loop written as T = -v(return)/v(injected) has.
    """
    _check(freqs, reals, imags)
    magnitudes = [math.hypot(real, imag) for real, imag in zip(reals, imags)]
    if min(magnitudes) <= 0:
        raise PhaseError("loop gain is zero at some frequency")
    gains_db = [20 * math.log10(magnitude) for magnitude in magnitudes]
    phases = unwrapped_phase(reals, imags)

    if gains_db[0] <= 0:
        raise PhaseError(f"loop gain starts at {gains_db[0]:.2f} dB, not above unity")
    if abs(phases[0]) > 90:
        raise PhaseError(f"loop phase starts at {phases[0]:.1f} deg, so the feedback is not negative")
    return gains_db, phases


def unity_crossings(freqs, reals, imags):
    """Every downward unity crossing as (frequency, phase margin in degrees), lowest first.

    The magnitude in dB and the unwrapped phase are interpolated linearly in log frequency.
    """
    gains_db, phases = polar(freqs, reals, imags)

    crossings = []
    for index in range(1, len(freqs)):
        above, below = gains_db[index - 1], gains_db[index]
        if above > 0 >= below:
            share = above / (above - below)
            log_low, log_high = math.log10(freqs[index - 1]), math.log10(freqs[index])
            frequency = 10 ** (log_low + share * (log_high - log_low))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            crossings.append((frequency, 180 + phase))
    return crossings


def phase_margin(freqs, reals, imags):
    """Smallest phase margin in degrees over every downward unity crossing, with its frequency in Hz."""
    crossings = unity_crossings(freqs, reals, imags)
    if not crossings:
        raise PhaseError("loop gain never crosses unity")
    frequency, margin = min(crossings, key=lambda crossing: crossing[1])
    return margin, frequency


def gain_margin(freqs, reals, imags):
    """Gain margin in dB with its frequency in Hz, and whether the margin is only a bound.

    The margin is read where the unwrapped phase first reaches -180 degrees, interpolated in
    log frequency. Where the phase never gets there, it is the distance below unity of the
    highest gain sampled above the first downward unity crossing, a lower bound.
    """
    gains_db, phases = polar(freqs, reals, imags)
    for index in range(1, len(freqs)):
        before, after = phases[index - 1], phases[index]
        if before > -180 >= after:
            share = (before + 180) / (before - after)
            log_low, log_high = math.log10(freqs[index - 1]), math.log10(freqs[index])
            frequency = 10 ** (log_low + share * (log_high - log_low))
            gain = gains_db[index - 1] + share * (gains_db[index] - gains_db[index - 1])
            return -gain, frequency, False

    # fall back on the highest gain above the first crossing
    crossings = unity_crossings(freqs, reals, imags)
    if not crossings:
        raise PhaseError("the phase never reaches -180 deg and the loop gain never crosses unity")
    above = [(gain, frequency) for frequency, gain in zip(freqs, gains_db) if frequency > crossings[0][0]]
    if not above:
        raise PhaseError("no frequency above the unity crossing")
    gain, frequency = max(above)
    return -gain, frequency, True


def loop_peaking(freqs, reals, imags):
    """Highest 1/|1+T| over the sweep, with its frequency in Hz."""
    polar(freqs, reals, imags)
    peaks = []
    for frequency, real, imag in zip(freqs, reals, imags):
        distance = abs(complex(1 + real, imag))
        if distance == 0:
            raise PhaseError(f"loop gain is exactly -1 at {frequency:g} Hz")
        peaks.append((1 / distance, frequency))
    return max(peaks)


def margin_lines(suffix, gain, gain_frequency, bound, peaking, peaking_frequency):
    """Printed lines of a gain margin and a peaking, each name ending in suffix."""
    lines = []
    if bound:
        where = f" in {suffix.lstrip('_')}" if suffix else ""
        lines.append(f"the phase never reaches -180 deg{where}, so the gain margin is a bound, "
                     f"from the highest gain above the unity crossing")
    return lines + [f"gain_margin_db{suffix} = {gain:.4g}", f"gain_margin_hz{suffix} = {gain_frequency:.4g}",
                    f"loop_peaking{suffix} = {peaking:.4g}", f"loop_peaking_hz{suffix} = {peaking_frequency:.4g}"]
