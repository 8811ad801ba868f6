"""Supply rejection from an AC run with the supply source at AC 1."""

import math

from measure.sweep import MeasureError, read_columns


def read_transfers(path, count):
    """Frequencies and `count` complex transfers from a wrdata file written with wr_singlescale."""
    columns = read_columns(path, 1 + 2 * count, exact=True)
    freqs = columns[0]
    if freqs[0] <= 0 or any(later <= earlier for earlier, later in zip(freqs, freqs[1:])):
        raise MeasureError(f"{path}: frequency is not positive and increasing")
    transfers = [[complex(real, imag) for real, imag in zip(columns[1 + 2 * index], columns[2 + 2 * index])]
                 for index in range(count)]
    return freqs, transfers


def rejection_db(transfer):
    """Rejection in positive dB, 20 log10 |v(supply) / v(out)|, for each point of a transfer to the output."""
    result = []
    for value in transfer:
        if abs(value) == 0 or not math.isfinite(abs(value)):
            raise MeasureError("transfer is zero or not finite")
        result.append(-20 * math.log10(abs(value)))
    return result


def at_frequency(freqs, values, frequency):
    """Value at one frequency, interpolated linearly in log frequency."""
    if len(freqs) != len(values) or len(freqs) < 2:
        raise MeasureError("too few or unequal points")
    if not freqs[0] * (1 - 1e-9) <= frequency <= freqs[-1] * (1 + 1e-9):
        raise MeasureError(f"{frequency:g} Hz lies outside {freqs[0]:g} to {freqs[-1]:g} Hz")
    for index in range(1, len(freqs)):
        if freqs[index] >= frequency * (1 - 1e-9):
            if abs(freqs[index] - frequency) <= 1e-9 * frequency:
                return values[index]
            low, high = math.log10(freqs[index - 1]), math.log10(freqs[index])
            share = (math.log10(frequency) - low) / (high - low)
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[0]


def worst_between(freqs, values, low, high):
    """Smallest value from low to high, the band's ends interpolated."""
    if low >= high:
        raise MeasureError("band is empty")
    inside = [at_frequency(freqs, values, low), at_frequency(freqs, values, high)]
    inside += [value for frequency, value in zip(freqs, values) if low < frequency < high]
    return min(inside)


def worst(freqs, values):
    """Smallest value over the whole sweep, with its frequency."""
    if len(freqs) != len(values) or not freqs:
        raise MeasureError("no points or unequal points")
    value, frequency = min(zip(values, freqs))
    return value, frequency
