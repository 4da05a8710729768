import dataclasses

import numpy as np

from jorvel import measure

PHASES = 16
LEAST_SWING = 0.2  # V, below this a phase is taken as stuck


@dataclasses.dataclass(frozen=True)
class Spacing:
    period: float  # s
    order: tuple  # phase names in the order their edges follow round the cycle
    gaps: np.ndarray  # mean time from each phase in order to the next, the last wrapping to the first
    cycles: int  # edges of each phase that the means hold

    @property
    def errors(self):
        """Signed error of each gap against a sixteenth of the period."""
        return self.gaps - self.period / len(self.order)

    @property
    def worst(self):
        return float(np.max(np.abs(self.errors)))

    @property
    def worst_pair(self):
        index = int(np.argmax(np.abs(self.errors)))
        return self.order[index], self.order[(index + 1) % len(self.order)]


def rising_edges(time, waves, start, minimum_cycles):
    """Rising mid-swing crossings of each phase from start on. Mid-swing is halfway between the phase's own
    lowest and highest value in that span."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise measure.MeasurementError("the time vector is empty")
    inside = time >= start
    if np.count_nonzero(inside) < 2:
        raise measure.MeasurementError(f"the run ends before {start:.4g} s")
    edges = {}
    for name, wave in waves.items():
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise measure.MeasurementError(f"{name} has {wave.size} points against {time.size} of time")
        span = wave[inside]
        if not np.all(np.isfinite(span)):
            raise measure.MeasurementError(f"{name} holds a value that is not a number")
        low, high = float(span.min()), float(span.max())
        if high - low < LEAST_SWING:
            raise measure.MeasurementError(f"{name} swings {1e3 * (high - low):.0f} mV, so it never crosses")
        found = measure.crossings(time[inside], span, 0.5 * (low + high), "rise")
        if found.size < minimum_cycles + 1:
            raise measure.MeasurementError(f"{name} has {found.size} rising edges, {minimum_cycles + 1} are needed")
        edges[name] = found
    return edges


def period(edges):
    """Mean period over every phase, from its first and last edge. A phase that skips a cycle raises."""
    spans = []
    for name, found in edges.items():
        if found.size < 2:
            raise measure.MeasurementError(f"{name} needs two edges for a period")
        intervals = np.diff(found)
        if intervals.max() > 1.5 * np.median(intervals) or intervals.min() < 0.5 * np.median(intervals):
            raise measure.MeasurementError(f"{name} misses or adds an edge")
        spans.append((found[-1] - found[0]) / (found.size - 1))
    if not spans:
        raise measure.MeasurementError("there are no phases")
    return float(np.mean(spans))


def ring_order(edges, first):
    """Phase names sorted by the delay of their next edge after the first edge of phase first."""
    if first not in edges:
        raise measure.MeasurementError(f"there is no phase {first}")
    cycle = period(edges)
    anchor = edges[first][0]
    delays = {}
    for name, found in edges.items():
        later = found[found >= anchor]
        if later.size == 0:
            raise measure.MeasurementError(f"{name} has no edge after the first edge of {first}")
        delays[name] = (later[0] - anchor) % cycle
    delays[first] = 0.0
    return tuple(sorted(delays, key=delays.get))


def spacing(edges, first="ph0", phases=PHASES):
    """Mean gap from each phase to the next in ring order, over the edges of each phase that have a successor.

    A gap that moves by more than half a slot between cycles means that two phases swap places or an edge is
    lost, and it raises."""
    if len(edges) != phases:
        raise measure.MeasurementError(f"{len(edges)} phases, {phases} expected")
    order = ring_order(edges, first)
    cycle = period(edges)
    slot = cycle / phases
    gaps, cycles = [], None
    for index, name in enumerate(order):
        following = edges[order[(index + 1) % phases]]
        leading = edges[name]
        position = np.searchsorted(following, leading, side="right")
        kept = position < following.size
        if np.count_nonzero(kept) < 2:
            raise measure.MeasurementError(f"{name} has fewer than two edges with a following edge")
        gap = following[position[kept]] - leading[kept]
        if np.ptp(gap) > 0.5 * slot:
            raise measure.MeasurementError(f"{name} to {order[(index + 1) % phases]}: the gap moves from "
                                           f"{1e12 * gap.min():.1f} to {1e12 * gap.max():.1f} ps between cycles")
        gaps.append(float(np.mean(gap)))
        cycles = int(np.count_nonzero(kept)) if cycles is None else min(cycles, int(np.count_nonzero(kept)))
    return Spacing(period=cycle, order=order, gaps=np.array(gaps), cycles=cycles)


def delays(inputs, outputs, pairs):
    """Mean time from each rising edge of an input to the first rising edge of its output after it, for each
    (input, output) pair, keyed by the output's name.

    A delay that moves by more than a quarter of the period between cycles means that the output lost or gained an
    edge, and it raises."""
    result = {}
    for source, target in pairs:
        if source not in inputs or target not in outputs:
            raise measure.MeasurementError(f"there are no edges of {source if source not in inputs else target}")
        leading, following = np.asarray(inputs[source], dtype=float), np.asarray(outputs[target], dtype=float)
        if leading.size < 2 or following.size < 2:
            raise measure.MeasurementError(f"{source} to {target} needs two edges of each")
        position = np.searchsorted(following, leading, side="right")
        kept = position < following.size
        if np.count_nonzero(kept) < 2:
            raise measure.MeasurementError(f"{source} has fewer than two edges with a later edge of {target}")
        delay = following[position[kept]] - leading[kept]
        if np.ptp(delay) > 0.25 * float(np.median(np.diff(leading))):
            raise measure.MeasurementError(f"{source} to {target}: the delay moves from {1e12 * delay.min():.1f} to "
                                           f"{1e12 * delay.max():.1f} ps between cycles")
        result[target] = float(np.mean(delay))
    return result


def delay_sigma(delays, count=PHASES):
    """Standard deviation of the buffer delays of one run, each buffer counted once.

    A delay that is missing, not a number or not positive means that an output was not measured, and it raises."""
    values = np.asarray(list(delays.values()) if isinstance(delays, dict) else delays, dtype=float)
    if values.ndim != 1 or values.size != count:
        raise measure.MeasurementError(f"{values.size} buffer delays, {count} expected")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise measure.MeasurementError("a buffer delay is not a positive number")
    return float(np.std(values, ddof=1))
