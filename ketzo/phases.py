"""Spacing and duty of the ten phases."""

import numpy as np

from . import measure
from .measure import MeasureError

PHASES = 10


def read_phases(path):
    """Time and the ten phase columns of a phases bench wrdata file."""
    data = measure.read_wrdata(path)
    missing = [k for k in range(PHASES) if f"v(ph{k})" not in data]
    if missing:
        raise MeasureError(f"{path}: no column for phase {', '.join(map(str, missing))}")
    return data["time"], [data[f"v(ph{k})"] for k in range(PHASES)]


def ring_phases(data):
    """Differential ring signals in phase order: okp - okn for k < 5, then the inverses."""
    signals = []
    for k in range(PHASES):
        stage = k % 5
        try:
            difference = data[f"v(o{stage}p)"] - data[f"v(o{stage}n)"]
        except KeyError as error:
            raise MeasureError(f"no column {error} for ring stage {stage}") from None
        signals.append(difference if k < 5 else -difference)
    return signals


def rising_edges(time, signals, level, settle):
    """Rising crossings of level after settle, one array a phase."""
    if len(signals) != PHASES:
        raise MeasureError(f"{len(signals)} phases given, {PHASES} needed")
    edges = []
    for k, signal in enumerate(signals):
        times = measure.edges(time, signal, level, rising=True)
        edges.append(times[times > settle])
    return edges


def align(edges):
    """Edge times in cycle rows and phase columns, with phase 0 of the next cycle as an eleventh column.

    Every edge must sit within a twentieth of a period of its slot k T / 10, counted either from
    phase 0 or from the cycle's median offset, so a missing, doubled or swapped phase raises
    rather than passing as a small error.
    """
    if len(edges) != PHASES:
        raise MeasureError(f"{len(edges)} phases given, {PHASES} needed")
    edges = [np.asarray(times, dtype=float) for times in edges]
    for k, times in enumerate(edges):
        if times.size == 0:
            raise MeasureError(f"phase {k} has no rising edge")
        if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
            raise MeasureError(f"phase {k} edges are not finite and increasing")
    first = edges[0]
    if first.size < 3:
        raise MeasureError(f"phase 0 has {first.size} rising edges, 3 needed")

    # Keep whole cycles in which every phase has an edge
    # Phase 0's own error moves every slot of its cycle, so an edge is also measured from the
    # median offset. Otherwise phase 0 early by 30 ps and another phase late by 37 ps read as a stray.
    rows = []
    for start, stop in zip(first[:-1], first[1:]):
        period = stop - start
        slots = start + np.arange(PHASES) * period / PHASES
        nearest = np.array([times[np.argmin(np.abs(times - slot))] for times, slot in zip(edges, slots)])
        offsets = nearest - slots
        strays = np.minimum(np.abs(offsets), np.abs(offsets - np.median(offsets))) > period / 20
        if not strays.any():
            rows.append(list(nearest) + [stop])
            continue

        # drop a cycle cut by the record's ends, and raise on any other stray
        ends = [slots[k] > edges[k][-1] + period / 20 or slots[k] < edges[k][0] - period / 20
                for k in np.flatnonzero(strays)]
        if any(ends):
            continue
        k = int(np.flatnonzero(strays)[0])
        raise MeasureError(f"phase {k} has no edge within a twentieth of a period of its slot "
                           f"at {slots[k]:.4g} s (nearest {nearest[k]:.4g} s)")
    if len(rows) < 2:
        raise MeasureError(f"{len(rows)} whole cycles with every phase, 2 needed")
    return np.array(rows)


def spacing(edges):
    """Mean error of each adjacent spacing from a tenth of the period, and the period.

    Pair k is phase k to phase k + 1, and pair 9 is phase 9 to phase 0 of the next cycle.
    """
    table = align(edges)
    periods = table[:, -1] - table[:, 0]
    errors = np.diff(table, axis=1) - periods[:, None] / PHASES
    return errors.mean(axis=0), float(periods.mean())


def worst_spacing(errors):
    """Index and magnitude of the largest spacing error."""
    errors = measure._series("spacing errors", errors, PHASES)
    worst = int(np.argmax(np.abs(errors)))
    return worst, float(abs(errors[worst]))


def duty(time, signal, level, settle):
    """Mean high time over the period across the whole cycles after settle, in percent."""
    rises = measure.edges(time, signal, level, rising=True)
    falls = measure.edges(time, signal, level, rising=False)
    rises = rises[rises > settle]
    if rises.size < 2:
        raise MeasureError(f"{rises.size} rising edges after {settle:g} s, 2 needed")
    shares = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges in the cycle from {start:.4g} s")
        shares.append((inside[0] - start) / (stop - start))
    return float(np.mean(shares) * 100)


def delays(later, earlier):
    """Mean delay of each phase from the latest earlier edge of the same phase."""
    if len(later) != PHASES or len(earlier) != PHASES:
        raise MeasureError(f"{PHASES} phases needed on both sides")
    result = []
    for k in range(PHASES):
        outputs = np.asarray(later[k], dtype=float)
        inputs = np.asarray(earlier[k], dtype=float)
        outputs = outputs[outputs > inputs[0]] if inputs.size else outputs
        if outputs.size == 0:
            raise MeasureError(f"phase {k} has no edge after its first input edge")
        index = np.searchsorted(inputs, outputs) - 1
        result.append(float(np.mean(outputs - inputs[index])))
    return np.array(result)


def figures(time, phases, ring, vdd, settle):
    """The phases bench figures from the ten outputs and the ten differential ring signals."""
    output_edges = rising_edges(time, phases, vdd / 2, settle)
    errors, period = spacing(output_edges)
    pair, worst = worst_spacing(errors)
    ring_edges = rising_edges(time, ring, 0.0, settle)
    ring_errors, _ = spacing(ring_edges)
    duties = np.array([duty(time, signal, vdd / 2, settle) for signal in phases])
    converter = delays(output_edges, ring_edges)
    return {
        "spacing_err_ps": worst * 1e12,
        "worst_pair": pair,
        "ring_spacing_err_ps": worst_spacing(ring_errors)[1] * 1e12,
        "frequency_mhz": 1e-6 / period,
        "duty_min_pct": float(duties.min()),
        "duty_max_pct": float(duties.max()),
        "duty_spread_pct": float(duties.max() - duties.min()),
        "converter_delay_ps": float(converter.mean() * 1e12),
        "converter_delay_sigma_ps": float(converter.std(ddof=1) * 1e12),
        "errors_ps": errors * 1e12,
        "duties_pct": duties,
    }
