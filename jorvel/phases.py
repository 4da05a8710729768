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

    @property
    def rms(self):
        return rms(self.errors, len(self.order))


@dataclasses.dataclass(frozen=True)
class Skew:
    order: tuple  # phase names in ring order
    deviations: np.ndarray  # s, each phase's place less k sixteenths of the period, less the mean of all

    @property
    def rms(self):
        return rms(self.deviations, len(self.order))

    @property
    def worst(self):
        return float(np.max(np.abs(self.deviations)))

    @property
    def worst_phase(self):
        return self.order[int(np.argmax(np.abs(self.deviations)))]


@dataclasses.dataclass(frozen=True)
class Swing:
    lows: dict  # V, each phase's lowest value over the window
    highs: dict  # V, each phase's highest value over the window
    supply: float  # V, mean VREG over the window

    @property
    def low_phase(self):
        return max(self.lows, key=self.lows.get)

    @property
    def high_phase(self):
        return min(self.highs, key=self.highs.get)

    @property
    def low(self):
        return self.lows[self.low_phase]

    @property
    def high(self):
        return self.highs[self.high_phase]

    @property
    def low_percent(self):
        return 100 * self.low / self.supply

    @property
    def high_percent(self):
        return 100 * self.high / self.supply


def _array(values, what):
    try:
        return np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise measure.MeasurementError(f"{what} is not a list of numbers") from None


def rms(values, count=PHASES):
    values = _array(values, "an rms input")
    if values.ndim != 1:
        raise measure.MeasurementError("an rms input is not a flat list")
    if values.size != count:
        raise measure.MeasurementError(f"{values.size} values for an rms, {count} expected")
    if not np.all(np.isfinite(values)):
        raise measure.MeasurementError("a value for an rms is not a number")
    return float(np.sqrt(np.mean(values ** 2)))


def _window(time, waves, start):
    """Time from start on, and each wave over the same span."""
    time = _array(time, "the time vector")
    if time.ndim != 1 or time.size < 2:
        raise measure.MeasurementError("the time vector is empty")
    if not np.all(np.isfinite(time)):
        raise measure.MeasurementError("the time vector holds a value that is not a number")
    inside = time >= start
    if np.count_nonzero(inside) < 2:
        raise measure.MeasurementError(f"the run ends before {start:.4g} s")
    if not waves:
        raise measure.MeasurementError("there are no phases")
    spans = {}
    for name, wave in waves.items():
        wave = _array(wave, name)
        if wave.shape != time.shape:
            raise measure.MeasurementError(f"{name} has {wave.size} points against {time.size} of time")
        span = wave[inside]
        if not np.all(np.isfinite(span)):
            raise measure.MeasurementError(f"{name} holds a value that is not a number")
        spans[name] = span
    return time[inside], spans


def _swing(name, span):
    low, high = float(span.min()), float(span.max())
    if high - low < LEAST_SWING:
        raise measure.MeasurementError(f"{name} swings {1e3 * (high - low):.0f} mV, so it never crosses")
    return low, high


def rising_edges(time, waves, start, minimum_cycles):
    """Rising mid-swing crossings of each phase from start on. Mid-swing is halfway between the phase's own
    lowest and highest value in that span."""
    window, spans = _window(time, waves, start)
    edges = {}
    for name, span in spans.items():
        low, high = _swing(name, span)
        found = measure.crossings(window, span, 0.5 * (low + high), "rise")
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


def skew(edges, spacing):
    """Each phase's mean place after the first phase in ring order, less its k sixteenths of the period, with the
    mean of all removed.

    Every phase is read over the same edges of the first phase, those that every phase follows within the run, so
    that a drift of the period over the window leaves the places alone. A place that moves by more than half a slot
    between cycles means that two phases swap places or an edge is lost, and it raises."""
    order = spacing.order
    slot = spacing.period / len(order)
    found = {}
    for name in order:
        if name not in edges:
            raise measure.MeasurementError(f"there are no edges of {name}")
        times = _array(edges[name], f"the edges of {name}")
        if times.ndim != 1 or times.size < 2:
            raise measure.MeasurementError(f"{name} needs two edges for its place")
        if not np.all(np.isfinite(times)):
            raise measure.MeasurementError(f"an edge of {name} is not a number")
        found[name] = times

    # Edges of the first phase that every phase follows
    leading = found[order[0]]
    leading = leading[leading <= min(times[-1] for times in found.values())]
    if leading.size < 2:
        raise measure.MeasurementError(f"fewer than two edges of {order[0]} are followed by every phase")

    places = []
    for position, name in enumerate(order):
        following = found[name]
        offset = following[np.searchsorted(following, leading, side="left")] - leading
        if np.ptp(offset) > 0.5 * slot:
            raise measure.MeasurementError(f"{order[0]} to {name}: the place moves from {1e12 * offset.min():.1f} "
                                           f"to {1e12 * offset.max():.1f} ps between cycles")
        places.append(float(np.mean(offset)) - position * slot)
    places = np.array(places)
    return Skew(order=order, deviations=places - places.mean())


def swing(time, waves, supply, start):
    """Lowest and highest value of each phase from start on, and the mean of the supply over the same span."""
    window, spans = _window(time, waves, start)
    _, rails = _window(time, {"VREG": supply}, start)
    level = measure.mean(window, rails["VREG"], window[0], window[-1])
    if level <= 0:
        raise measure.MeasurementError(f"VREG is {level:.3f} V over the window")
    lows = {name: float(span.min()) for name, span in spans.items()}
    highs = {name: float(span.max()) for name, span in spans.items()}
    return Swing(lows=lows, highs=highs, supply=level)


def rise_times(time, waves, start, minimum_cycles):
    """Mean 20 % to 80 % rise time of each phase from start on, over every rising edge that crosses both levels
    inside the span. The levels lie between the phase's own lowest and highest value in that span.

    An edge that passes 20 % and then passes it again before it reaches 80 % is a runt, and it raises. An edge cut
    short by either end of the span is left out."""
    window, spans = _window(time, waves, start)
    result = {}
    for name, span in spans.items():
        low, high = _swing(name, span)
        starts = measure.crossings(window, span, low + 0.2 * (high - low), "rise")
        ends = measure.crossings(window, span, low + 0.8 * (high - low), "rise")
        durations = []
        for index, begin in enumerate(starts):
            later = ends[ends > begin]
            following = starts[index + 1] if index + 1 < starts.size else np.inf
            if later.size and later[0] < following:
                durations.append(later[0] - begin)
            elif np.isfinite(following):
                raise measure.MeasurementError(f"{name} rises past 20 % at {1e9 * begin:.3f} ns but not on to 80 %")
        if len(durations) < minimum_cycles:
            raise measure.MeasurementError(f"{name} has {len(durations)} whole rising edges, "
                                           f"{minimum_cycles} are needed")
        result[name] = float(np.mean(durations))
    return result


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
