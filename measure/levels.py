"""Input levels of a logic pin swept slowly from VSS to VDD and back, with the part's response."""

from measure.sweep import MeasureError, interpolate


def split_sweep(en, start=1e-4, top=1 - 1e-6):
    """Indices of the rising ramp, the last sample of the hold at the top, and the falling ramp.

    The rising ramp runs from the last sample at VSS before EN leaves it to the first at the top,
    and the falling ramp from the last sample at the top to the end of the run.
    """
    if len(en) < 3:
        raise MeasureError("too few samples")
    high = max(en)
    tops = [index for index, value in enumerate(en) if value >= top * high]
    first_top, last_top = tops[0], tops[-1]
    below = [index for index in range(first_top) if en[index] <= start]
    if not below:
        raise MeasureError("EN does not start at VSS")
    rise = list(range(below[-1], first_top + 1))
    fall = list(range(last_top, len(en)))
    if len(rise) < 3 or len(fall) < 3:
        raise MeasureError("the sweep has no rising or no falling ramp")
    if en[-1] > start:
        raise MeasureError("EN does not end at VSS")
    return rise, last_top, fall


def is_off(vref, idd, off_current, off_vref):
    return idd <= off_current and abs(vref) < off_vref


def levels(en, vref, idd, off_current=1e-6, off_vref=10e-3, band=1e-3):
    """EN's levels on each ramp: the highest at which the part stays off and the lowest at which
    VREF is within band (a fraction) of its value at the end of the hold with EN at VDD.

    Off means an IP supply current of at most off_current and |VREF| under off_vref. Each level is
    the EN of a sample, so it is as fine as the sweep's step.
    """
    if not len(en) == len(vref) == len(idd):
        raise MeasureError("columns differ in length")
    rise, top, fall = split_sweep(en)
    vref_on = vref[top]
    if vref_on <= 0:
        raise MeasureError("VREF is not positive with EN at VDD")
    limit = band * vref_on

    def off(index):
        return is_off(vref[index], idd[index], off_current, off_vref)

    def inside(index):
        return abs(vref[index] - vref_on) <= limit

    # rising: the last off sample before the part first leaves off, and the first sample after
    # which VREF stays inside the band up to the end of the hold
    if not off(rise[0]):
        raise MeasureError("the part is not off with EN at VSS before the rising ramp")
    leaves = [index for index in rise if not off(index)]
    if not leaves:
        raise MeasureError("the part stays off over the rising ramp")
    off_rise = en[leaves[0] - 1]
    outside = [index for index in range(rise[0], top + 1) if not inside(index)]
    if not outside:
        raise MeasureError("VREF is inside the band with EN at VSS")
    if outside[-1] >= top:
        raise MeasureError("VREF is outside the band at the end of the hold")
    on_rise = en[outside[-1] + 1]

    # falling: the last sample inside the band before VREF first leaves it, and the first sample
    # after which the part stays off to the end of the run
    exits = [index for index in fall if not inside(index)]
    if not exits:
        raise MeasureError("VREF stays inside the band over the falling ramp")
    if exits[0] == fall[0]:
        raise MeasureError("VREF is outside the band at the start of the falling ramp")
    on_fall = en[exits[0] - 1]
    awake = [index for index in fall if not off(index)]
    if not awake:
        raise MeasureError("the part is off with EN at VDD")
    if awake[-1] == fall[-1]:
        raise MeasureError("the part is not off at the end of the run")
    off_fall = en[awake[-1] + 1]

    # the EN from which VREF stays above off_vref on the way up and below it on the way down (a
    # start that falls back does not count), VREF's peak on the way up and the IP current's peak
    # on each ramp
    low = [index for index in range(rise[0], top + 1) if abs(vref[index]) < off_vref]
    high = [index for index in fall if abs(vref[index]) >= off_vref]
    if not low or low[-1] >= top or not high or high[-1] == fall[-1]:
        raise MeasureError("VREF does not cross the off level on both ramps")
    start_rise = en[low[-1] + 1]
    stop_fall = en[high[-1] + 1]
    return {"off_rise": off_rise, "on_rise": on_rise, "on_fall": on_fall, "off_fall": off_fall,
            "vref_on": vref_on, "idd_on": idd[top], "start_rise": start_rise, "stop_fall": stop_fall,
            "peak_rise": max(vref[index] for index in range(rise[0], top + 1)),
            "idd_peak_rise": max(idd[index] for index in range(rise[0], top + 1)),
            "idd_peak_fall": max(idd[index] for index in fall)}


def unity_gain_points(en, out, rise, width=5):
    """EN where a logic cell's transfer dOUT/dEN first and last reaches -1 on the rising ramp.

    The slope is taken over width samples either side. Between the two points the cell's gain
    exceeds one: below the first is its input low level, above the last its input high level.
    """
    if len(rise) < 2 * width + 3:
        raise MeasureError("too few samples on the rising ramp")
    points, slopes = [], []
    for position in range(width, len(rise) - width):
        low, high = rise[position - width], rise[position + width]
        if en[high] <= en[low]:
            continue
        points.append(en[rise[position]])
        slopes.append((out[high] - out[low]) / (en[high] - en[low]))
    steep = [index for index, slope in enumerate(slopes) if slope <= -1]
    if not steep:
        raise MeasureError("the cell's gain never reaches one")
    first, last = steep[0], steep[-1]
    if first == 0 or last == len(slopes) - 1:
        raise MeasureError("the cell's gain exceeds one at an end of the ramp")
    vil = interpolate(slopes[first - 1:first + 1][::-1], points[first - 1:first + 1][::-1], -1)
    vih = interpolate(slopes[last:last + 2], points[last:last + 2], -1)
    return vil, vih
