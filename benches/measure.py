import dataclasses

import numpy as np


class MeasureError(ValueError):
    """A waveform or a list of bits that can't be measured."""


def checked_wave(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and value differ in shape: {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, v


def crossings(t, v, level, direction=0):
    """Times where v crosses level, by linear interpolation. direction +1 rising, -1 falling, 0 both."""
    t, v = checked_wave(t, v)
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if direction > 0:
        index = index[rising]
    elif direction < 0:
        index = index[~rising]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def values_at(t, v, times):
    t, v = checked_wave(t, v)
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise MeasureError("no sampling time given")
    if np.any(times < t[0]) or np.any(times > t[-1]):
        raise MeasureError("a sampling time lies outside the waveform")
    return np.interp(times, t, v)


def bits_at(t, v, times, threshold):
    return (values_at(t, v, times) > threshold).astype(int)


def checked_bits(bits, what):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise MeasureError(f"{what} holds no bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError(f"{what} holds a value other than 0 or 1")
    return bits.astype(int)


def bit_errors(sent, received):
    """Bits that differ, compared by index. Both lists must be whole."""
    sent = checked_bits(sent, "the sent list")
    received = checked_bits(received, "the received list")
    if sent.size != received.size:
        raise MeasureError(f"{sent.size} bits were sent and {received.size} received")
    return int(np.sum(sent != received))


def delays(start_times, end_times, longest):
    """For each start event, the time to the first end event after it, which must come within longest."""
    start_times = np.asarray(start_times, dtype=float)
    end_times = np.sort(np.asarray(end_times, dtype=float))
    if start_times.size == 0:
        raise MeasureError("no start event")
    found = []
    for start in start_times:
        later = end_times[end_times >= start]
        if later.size == 0 or later[0] - start > longest:
            raise MeasureError(f"no end event within {longest:.3g} s of the start at {start:.6g} s")
        found.append(later[0] - start)
    return np.array(found)


def since_last(events, references, longest):
    """For each event, the time since the latest reference at or before it, which must lie within longest."""
    events = np.asarray(events, dtype=float)
    references = np.sort(np.asarray(references, dtype=float))
    if events.size == 0:
        raise MeasureError("no event")
    found = []
    for event in events:
        earlier = references[references <= event]
        if earlier.size == 0 or event - earlier[-1] > longest:
            raise MeasureError(f"no reference within {longest:.3g} s before the event at {event:.6g} s")
        found.append(event - earlier[-1])
    return np.array(found)


@dataclasses.dataclass
class Eye:
    height: float       # at the best phase, in the waveform's unit
    width: float        # open stretch of phase around the best phase, in UI
    best_phase: float   # from the bit's start, in UI
    opens: float = 0.0  # phase where the open stretch starts, in UI
    closes: float = 0.0 # phase where it ends, in UI

    @property
    def centre(self):
        return 0.5 * (self.opens + self.closes)


def eye(t, v, starts, bits, ui, threshold, steps=200):
    """The eye of a known bit sequence. starts holds the expected start time of each bit at this node.

    The height is taken at the best phase within the bit. At each phase the eye is open when every one lies above the
    threshold and every zero below it, and the width is the open stretch of phase around the best phase.
    """
    bits = checked_bits(bits, "the bit list")
    starts = np.asarray(starts, dtype=float)
    if starts.shape != bits.shape:
        raise MeasureError(f"{starts.size} start times for {bits.size} bits")
    if bits.min() == bits.max():
        raise MeasureError("an eye needs both ones and zeros")
    phases = np.linspace(-0.5, 1.5, 2 * steps + 1)
    samples = values_at(t, v, starts[None, :] + phases[:, None] * ui)
    lowest_one = samples[:, bits == 1].min(axis=1)
    highest_zero = samples[:, bits == 0].max(axis=1)
    height = lowest_one - highest_zero
    inside = (phases >= 0) & (phases <= 1)
    best = int(np.argmax(np.where(inside, height, -np.inf)))
    open_ = (lowest_one > threshold) & (highest_zero < threshold)
    left = right = best
    while open_[best] and left > 0 and open_[left - 1]:
        left -= 1
    while open_[best] and right < len(phases) - 1 and open_[right + 1]:
        right += 1
    if not open_[best]:
        return Eye(float(height[best]), 0.0, float(phases[best]), float(phases[best]), float(phases[best]))
    width = min(1.0, phases[right] - phases[left])
    return Eye(float(height[best]), float(width), float(phases[best]), float(phases[left]), float(phases[right]))


# FIGURES AT THE SAMPLING INSTANTS
# The read eye height and the sampling margin as the lane model defines them: every bit is taken at its own
# sampler's instant, and an eye edge is the shift of all instants of one sampler together at which a bit first
# lands on the wrong side of that sampler's threshold.

SCAN_STEP = 2e-12
BISECTIONS = 16


@dataclasses.dataclass
class Sampler:
    instants: np.ndarray    # one a bit, in s
    bits: np.ndarray
    threshold: float        # input-referred, in the waveform's unit


def checked_instants(instants, bits, what="the bit list"):
    bits = checked_bits(bits, what)
    instants = np.asarray(instants, dtype=float)
    if instants.shape != bits.shape:
        raise MeasureError(f"{instants.size} sampling instants for {bits.size} bits")
    if not np.all(np.isfinite(instants)):
        raise MeasureError("a sampling instant is not finite")
    if bits.min() == bits.max():
        raise MeasureError(f"{what} holds no {'zeros' if bits.min() else 'ones'}")
    return instants, bits


def eye_height_at(t, v, instants, bits):
    """Lowest one less highest zero, each bit taken at its own instant."""
    instants, bits = checked_instants(instants, bits)
    values = values_at(t, v, instants)
    return float(values[bits == 1].min() - values[bits == 0].max())


def eye_open_at(t, v, instants, bits, threshold, shift):
    """Every one above the threshold and every zero below it, with all instants moved by shift."""
    values = values_at(t, v, instants + shift)
    return bool(np.all(values[bits == 1] > threshold) and np.all(values[bits == 0] < threshold))


def checked_scan(threshold, ui, step):
    if not np.isfinite(threshold):
        raise MeasureError("the threshold is not finite")
    if not (np.isfinite(ui) and ui > 0 and 0 < step < ui):
        raise MeasureError(f"a scan of {step:.3g} s steps over a UI of {ui:.3g} s")


def eye_edge(t, v, instants, bits, threshold, direction, ui, step=SCAN_STEP):
    """Shift of all instants to the eye's edge at threshold, direction +1 right and -1 left: a scan in steps,
    then bisection. The eye must be open at the instants; an eye open for a whole UI gives direction x ui."""
    instants, bits = checked_instants(instants, bits)
    checked_scan(threshold, ui, step)
    if direction not in (-1, +1):
        raise MeasureError(f"direction {direction} is neither -1 nor +1")
    if not eye_open_at(t, v, instants, bits, threshold, 0.0):
        raise MeasureError("the eye is closed at the sampling instants")
    open_shift = 0.0
    while open_shift < ui and eye_open_at(t, v, instants, bits, threshold, direction * (open_shift + step)):
        open_shift += step
    if open_shift >= ui:
        return direction * ui
    closed_shift = open_shift + step
    for _ in range(BISECTIONS):
        middle = 0.5 * (open_shift + closed_shift)
        if eye_open_at(t, v, instants, bits, threshold, direction * middle):
            open_shift = middle
        else:
            closed_shift = middle
    return direction * 0.5 * (open_shift + closed_shift)


def sampling_margin(t, v, instants, bits, threshold, ui, step=SCAN_STEP):
    """Distance from the instants to the nearer eye edge at threshold. Where the eye is closed at the instants,
    minus the least shift in whole steps that opens it, and -ui if none within a UI does."""
    instants, bits = checked_instants(instants, bits)
    checked_scan(threshold, ui, step)
    if not eye_open_at(t, v, instants, bits, threshold, 0.0):
        for n in range(1, int(ui / step + 1e-9) + 1):
            if any(eye_open_at(t, v, instants, bits, threshold, sign * n * step) for sign in (+1, -1)):
                return -n * step
        return -ui
    return min(-eye_edge(t, v, instants, bits, threshold, -1, ui, step),
               eye_edge(t, v, instants, bits, threshold, +1, ui, step))


def worse_sampling_margin(t, v, samplers, ui, step=SCAN_STEP):
    """The least sampling margin over the named samplers, and the name of the sampler that has it."""
    if not samplers:
        raise MeasureError("no sampler given")
    margins = {name: sampling_margin(t, v, sampler.instants, sampler.bits, sampler.threshold, ui, step)
               for name, sampler in samplers.items()}
    worst = min(margins, key=margins.get)
    return margins[worst], worst


def energy(t, current, volts, start, stop):
    """Energy that a supply source delivers between start and stop.

    ngspice gives a source's current flowing into its positive terminal from the circuit, so a supply that
    delivers power shows a negative current, and its energy is -integral(v i dt).
    """
    t, current = checked_wave(t, current)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"the window {start:.6g} to {stop:.6g} s lies outside the waveform")
    grid = np.union1d(t[(t > start) & (t < stop)], [start, stop])
    power = -np.interp(grid, t, current) * volts
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid)))
