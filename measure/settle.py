"""Start-up figures: settling time and leftover start-up current."""

from measure.sweep import MeasureError


def settle_time(times, vref, band=0.01):
    """Time after which VREF stays within band of its last value."""
    if len(times) < 2 or len(times) != len(vref):
        raise MeasureError("too few or unequal samples")
    if any(b < a for a, b in zip(times, times[1:])):
        raise MeasureError("time is not increasing")
    final = vref[-1]
    if final <= 0:
        raise MeasureError("final value is not positive")
    limit = band * final
    for index in range(len(times) - 1, -1, -1):
        if abs(vref[index] - final) > limit:
            if index == len(times) - 1:
                return times[-1]
            # interpolate the last exit from the band
            t0, t1 = times[index], times[index + 1]
            v0, v1 = vref[index], vref[index + 1]
            edge = final + limit if v0 > final else final - limit
            if v1 == v0:
                return t1
            return t0 + (edge - v0) / (v1 - v0) * (t1 - t0)
    return times[0]


def is_alive(final_vref, final_vr0, vr0_typ, midscale=True, window=(0.55, 0.75), floor=0.3):
    """A live core carries a quarter of its typical R0 drop, and VREF sits in the window at midscale.

    A trimmed part may end anywhere in the ladder's span, so it only has to end above floor.
    """
    if not final_vr0 > 0.25 * vr0_typ:
        return False
    if midscale:
        return window[0] <= final_vref <= window[1]
    return final_vref > floor


def startup_figures(times, vref, vr0, vr0_typ, midscale=True, band=0.01):
    """Settling time, or the run's length when the part ends dead or, at midscale, out of its window."""
    if not len(times) == len(vref) == len(vr0):
        raise MeasureError("columns differ in length")
    if not len(times):
        raise MeasureError("empty run")
    if not is_alive(vref[-1], vr0[-1], vr0_typ, midscale):
        return times[-1], False
    return settle_time(times, vref, band), True


def overshoot_percent(vref):
    """Highest VREF above its last value, in percent of that value; 0 when it never rises above it."""
    if not vref:
        raise MeasureError("empty run")
    if vref[-1] <= 0:
        raise MeasureError("final value is not positive")
    return max(0.0, (max(vref) - vref[-1]) / vref[-1] * 100)


def kick_percent(v_startup, startup_length, v_core, core_length):
    """Start-up current in percent of the core branch current, from two equal-width rppd drops."""
    if startup_length <= 0 or core_length <= 0:
        raise MeasureError("resistor lengths must be positive")
    if v_core <= 0:
        raise MeasureError("no current in the core branch")
    return abs((v_startup / startup_length) / (v_core / core_length)) * 100


def worst(results):
    """Largest settling time and largest kick over several parts, each (settle, kick or None)."""
    if not results:
        raise MeasureError("no part to judge")
    settle = max(result[0] for result in results)
    kicks = [result[1] for result in results]
    kick = None if any(value is None for value in kicks) else max(kicks)
    return settle, kick


def _check_trace(times, values, start, band):
    """Raise on a trace that can't be read after start against a band."""
    if len(times) < 2 or len(times) != len(values):
        raise MeasureError("too few or unequal samples")
    if any(b < a for a, b in zip(times, times[1:])):
        raise MeasureError("time is not increasing")
    if not times[0] <= start < times[-1]:
        raise MeasureError(f"start {start:g} s lies outside the run")
    if band <= 0:
        raise MeasureError("band must be positive")


def recovery(times, values, start, reference, band):
    """Largest excursion from reference after start, and the time from start until values stay within band.

    Raise when the trace ends outside the band, because the run then can't say when it recovers.
    """
    _check_trace(times, values, start, band)
    after = [(time, value) for time, value in zip(times, values) if time >= start]
    excursion = max(abs(value - reference) for _, value in after)
    if abs(after[-1][1] - reference) > band:
        raise MeasureError(f"still {abs(after[-1][1] - reference) * 1e3:.3g} mV off at the end of the run")
    back = start
    for index in range(len(after) - 1, 0, -1):
        if abs(after[index - 1][1] - reference) > band:
            # interpolate the last exit from the band
            (t0, v0), (t1, v1) = after[index - 1], after[index]
            edge = reference + band if v0 > reference else reference - band
            back = t1 if v1 == v0 else t0 + (edge - v0) / (v1 - v0) * (t1 - t0)
            break
    return excursion, back - start


def steady(times, values, start, stop, band):
    """Raise when values leave band of their value at stop anywhere from start to stop."""
    window = [value for time, value in zip(times, values) if start <= time <= stop]
    if len(window) < 2:
        raise MeasureError(f"fewer than two samples from {start:g} to {stop:g} s")
    drift = max(abs(value - window[-1]) for value in window)
    if drift > band:
        raise MeasureError(f"moves {drift * 1e3:.3g} mV from {start * 1e6:g} to {stop * 1e6:g} us, not settled")
    return drift


def excursions(times, values, start, reference, band):
    """Largest excursions above and below reference after start, and how often values leave band of it.

    A value further than band from reference is outside. Each move from inside to outside counts,
    as does a jump from one side to the other between samples, because the trace then passed
    through the band.
    """
    _check_trace(times, values, start, band)
    after = [value - reference for time, value in zip(times, values) if time >= start]
    above = max(0.0, max(after))
    below = max(0.0, -min(after))

    # count from inside, so that the first departure is an exit
    exits = 0
    side = 0
    for offset in after:
        now = 1 if offset > band else -1 if offset < -band else 0
        if now and now != side:
            exits += 1
        side = now
    return above, below, exits
