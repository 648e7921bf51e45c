"""Oscillator tuning curves: frequency from a waveform, band ends, gain and overlap."""

from dataclasses import dataclass

import numpy as np


class TuningError(ValueError):
    """A curve or waveform that cannot give a trustworthy tuning figure."""


def rising_crossings(time, wave, level):
    """Interpolated times where the wave rises through level."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape:
        raise TuningError("time and wave must be one-dimensional and of equal length")
    if time.size < 2:
        raise TuningError("waveform has fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise TuningError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise TuningError("time does not increase")
    index = np.nonzero((wave[:-1] < level) & (wave[1:] >= level))[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequencies(time, wave, windows, level, min_cycles=4, fitted=False):
    """Mean frequency in Hz over each (start, stop) window, from whole cycles between rising edges.

    With fitted, the frequency is the inverse slope of a least-squares line
    through every rising edge time against its count, which averages each
    edge's timing error instead of taking the first and last edge alone.
    """
    edges = rising_crossings(time, wave, level)
    result = []
    for start, stop in windows:
        if stop <= start:
            raise TuningError(f"window {start:g} to {stop:g} is empty")
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < min_cycles + 1:
            raise TuningError(f"only {inside.size} rising edges from {start:g} to {stop:g} s;"
                              " the ring stopped or runs too slowly")
        if fitted:
            result.append(1 / np.polyfit(np.arange(inside.size), inside, 1)[0])
        else:
            result.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(result)


def settled_frequency(time, wave, level, skip, count):
    """Mean frequency in Hz over the last count whole cycles, after at least skip cycles."""
    if skip < 0 or count < 1:
        raise TuningError("skip must not be negative and count must be at least one")
    edges = rising_crossings(time, wave, level)
    if edges.size < skip + count + 1:
        raise TuningError(f"only {edges.size} rising edges, {skip + count + 1} needed;"
                          " the ring stopped or runs too slowly")
    return count / (edges[-1] - edges[-1 - count])


@dataclass
class Band:
    code: int
    low: float  # frequency at the lowest control voltage
    high: float  # frequency at the highest control voltage
    gain: float  # straight-line slope, frequency unit per volt
    local_gain: np.ndarray  # slope between neighbouring points

    @property
    def span(self):
        return self.high - self.low

    @property
    def centre(self):
        return 0.5 * (self.high + self.low)


def fit_band(code, vctrl, frequency):
    """Ends, straight-line gain and local gains of one band's curve."""
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != frequency.shape:
        raise TuningError(f"band {code}: control and frequency lists differ in shape")
    if vctrl.size < 2:
        raise TuningError(f"band {code}: a curve needs at least two points")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))):
        raise TuningError(f"band {code}: curve holds a value that is not finite")
    order = np.argsort(vctrl)
    vctrl, frequency = vctrl[order], frequency[order]
    if np.any(np.diff(vctrl) <= 0):
        raise TuningError(f"band {code}: control voltages repeat")
    if np.any(frequency <= 0):
        raise TuningError(f"band {code}: frequency is not positive")
    if np.any(np.diff(frequency) <= 0):
        raise TuningError(f"band {code}: frequency does not rise with the control voltage")
    slope = np.polyfit(vctrl, frequency, 1)[0]
    local = np.diff(frequency) / np.diff(vctrl)
    return Band(int(code), float(frequency[0]), float(frequency[-1]), float(slope), local)


def sort_bands(bands):
    """Bands by code, checking that a higher code is a lower frequency."""
    bands = sorted(bands, key=lambda band: band.code)
    if len(bands) < 2:
        raise TuningError("need at least two bands")
    codes = [band.code for band in bands]
    if len(set(codes)) != len(codes):
        raise TuningError("a band code repeats")
    for faster, slower in zip(bands, bands[1:]):
        if slower.centre >= faster.centre:
            raise TuningError(f"band {slower.code} is not slower than band {faster.code}")
    return bands


def overlap_share(first, second):
    """Overlap of two bands as a share of the wider span; negative for a gap."""
    shared = min(first.high, second.high) - max(first.low, second.low)
    return shared / max(first.span, second.span)


def smallest_overlap(bands):
    """Smallest share over neighbouring codes, with the pair that sets it."""
    bands = sort_bands(bands)
    pairs = [(overlap_share(a, b), a.code, b.code) for a, b in zip(bands, bands[1:])]
    return min(pairs)


def range_ends(bands):
    """Lowest low end and highest high end over all bands."""
    bands = sort_bands(bands)
    return min(band.low for band in bands), max(band.high for band in bands)


def drift_ppm(time, wave, level, wake, early, late, window):
    """Change of the mean frequency from the window centred early after the wake to the one centred late, in ppm."""
    if not 0 < window < late - early or early < window / 2:
        raise TuningError("the drift windows must be positive, apart and after the wake")
    windows = [(wake + centre - window / 2, wake + centre + window / 2) for centre in (early, late)]
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise TuningError("the record is not a waveform of at least two samples")
    if time[-1] < windows[1][1]:
        raise TuningError(f"the record ends before the late window closes at {windows[1][1]:g} s")
    first, second = frequencies(time, wave, windows, level, fitted=True)
    return 1e6 * (second / first - 1), first, second
