"""Bench stimulus: PRBS patterns and PWL sources with real edges."""

import numpy as np


def prbs7(count, state=0x7F):
    """PRBS7 (x^7 + x^6 + 1) as a Fibonacci shift register; each new bit is shifted in and sent."""
    if not 0 < state < 0x80:
        raise ValueError("a PRBS7 state is a nonzero 7-bit number")
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits, dtype=int)


def nrz_points(bits, start, ui, edge, low, high, before=None):
    """(time, volts) corners of an NRZ stream whose bit k starts at start + k ui, with linear edges of the given
    duration centred on each bit boundary. The level before the stream is that of before (default: bit 0)."""
    bits = list(bits)
    level = lambda bit: high if bit else low
    first = bits[0] if before is None else before
    points = [(0.0, level(first))]
    previous = first
    for k, bit in enumerate(bits):
        if bit != previous:
            at = start + k * ui - edge / 2
            points += [(at, level(previous)), (at + edge, level(bit))]
        previous = bit
    return points


def pwl(points):
    """A PWL source body. Points closer than a femtosecond are nudged apart, as ngspice requires."""
    text, last = [], -1.0
    for time, volts in points:
        time = max(time, last + 1e-15)
        text.append(f"{time:.6e} {volts:.6g}")
        last = time
    return "pwl(" + " ".join(text) + ")"
