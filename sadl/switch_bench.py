"""Timing, S dip, gate level and supply current of clocked switch cells, read from transient
waveforms sampled on ngspice's own time steps, and the pair's gates and the wiring between two
nets, read from a cell's netlist."""

import math
from pathlib import Path

import numpy as np

from sadl.netlist import NetlistError, subckt_lines
from sadl.spice import SpiceError
from sadl.wiring import number


def waveforms(path, names):
    """wrdata output (time and value column pairs) -> (time, {name: values}); every vector
    shares the first time column, and a short, ragged or garbled file fails."""
    if Path(path).is_file() and Path(path).stat().st_size == 0:
        raise SpiceError(f"{path} is empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SpiceError(f"waveforms not read from {path}: {error}") from None
    if data.shape[1] != 2 * len(names):
        raise SpiceError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")
    if data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise SpiceError(f"{path}: {data.shape[0]} rows or values that are not numbers")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise SpiceError(f"{path}: time does not rise")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, values, level):
    """Times at which values cross level, linearly interpolated, with +1 rising and -1 falling."""
    above = values > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = (level - values[index]) / (values[index + 1] - values[index])
        found.append((float(time[index] + fraction * (time[index + 1] - time[index])),
                      1 if values[index + 1] > values[index] else -1))
    return found


def clock_edges(time, clock, vdd):
    """Rising and falling edges of the clock at half VDD."""
    edges = crossings(time, clock, vdd / 2)
    rising = [t for t, sense in edges if sense > 0]
    falling = [t for t, sense in edges if sense < 0]
    if len(rising) < 2 or len(falling) < 2:
        raise SpiceError(f"the clock has {len(rising)} rising and {len(falling)} falling edges")
    return rising, falling


def periods(rising, start):
    """(begin, end) of each whole clock period, rise to rise, that begins at or after start."""
    return [(begin, end) for begin, end in zip(rising, rising[1:]) if begin >= start]


def transitions(time, current, windows):
    """Zero crossings of a differential output current in each window, as a list per window."""
    edges = crossings(time, current, 0.0)
    return [[t for t, _ in edges if begin <= t < end] for begin, end in windows]


def delays(found, falling):
    """Delay in s of each transition from the latest clock fall before it."""
    result = []
    for moment in found:
        before = [edge for edge in falling if edge <= moment]
        if not before:
            raise SpiceError(f"a transition at {moment:.4g} s comes before any clock fall")
        result.append(moment - before[-1])
    return result


def landing(moments, reference):
    """Largest distance in s of any delay from the reference delay."""
    if not moments:
        raise SpiceError("no transition to judge")
    return max(abs(moment - reference) for moment in moments)


def spread(values):
    """Greatest less least of the given delays."""
    if not values:
        raise SpiceError("no delay to compare")
    return max(values) - min(values)


def settled(time, values, moment, span):
    """Mean of values over span before moment."""
    inside = (time >= moment - span) & (time < moment)
    if not inside.any():
        raise SpiceError(f"no sample within {span:.3g} s before {moment:.4g} s")
    return float(values[inside].mean())


def dip(time, source, falling, span):
    """Largest fall of S below its settled level, each clock fall to the next: the settled level
    is the mean over span before the next fall, when S has recovered."""
    worst = -math.inf
    for begin, end in zip(falling, falling[1:]):
        level = settled(time, source, end, span)
        inside = (time >= begin) & (time < end)
        worst = max(worst, level - float(source[inside].min()))
    if worst == -math.inf:
        raise SpiceError("fewer than two clock falls to judge the dip")
    return worst


def gate_high(time, gates, falling, span):
    """Lowest settled level of whichever gate is high, over span before each clock fall; one gate
    of the pair must be above the other by half the swing or the pair is judged unsteady."""
    lowest = math.inf
    for moment in falling:
        levels = sorted(settled(time, gate, moment, span) for gate in gates)
        if levels[-1] - levels[0] < 0.5 * levels[-1]:
            raise SpiceError(f"the gates sit at {levels[0]:.3f} and {levels[-1]:.3f} V before {moment:.4g} s, unsteady")
        lowest = min(lowest, levels[-1])
    if lowest == math.inf:
        raise SpiceError("no clock fall to judge the gate level")
    return lowest


def average(time, values, begin, end):
    """Time average of values from begin to end, trapezoidal on the solver's steps."""
    inside = (time >= begin) & (time <= end)
    if inside.sum() < 2 or not end > begin:
        raise SpiceError(f"too few samples from {begin:.4g} to {end:.4g} s")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))



def _net(name):
    """A net by its name in the schematic: an RC extraction names a net's pieces NET__*."""
    return name.split("__")[0]


def first_subckt(paths, cell):
    """Lines of .subckt cell in the first of paths that holds it."""
    for path in paths:
        try:
            return Path(path).name, subckt_lines(path, cell)
        except NetlistError:
            continue
    raise SpiceError(f"no netlist holds .subckt {cell}")


def pair_gates(paths, cell, outputs=("OUTP", "OUTN"), common="S"):
    """Gate nets of the pair of a switch cell, read from the first of paths that holds .subckt
    cell: the gate of every MOS call whose drain and source are an output and the common
    source, in either order, or pieces of them in an RC extraction. The extraction names its nets as it likes, so the bench finds the
    switch gates by what they drive. A cell with no such device, or no netlist with the cell,
    fails."""
    name, lines = first_subckt(paths, cell)
    gates = set()
    for line in lines:
        words = line.split()
        if len(words) < 5 or not words[0].lower().startswith(("x", "m")):
            continue
        drain, gate, source = words[1:4]
        if {_net(drain), _net(source)} in ({output, common} for output in outputs):
            gates.add(gate)
    if not gates:
        raise SpiceError(f"{name}: no pair device between {'/'.join(outputs)} and {common} in {cell}")
    return sorted(gates)


def coupling(paths, cell, first, second):
    """Capacitance in F between two nets of .subckt cell (and their pieces in an RC
    extraction), summed over its C lines, read from
    the first of paths that holds the cell; a netlist without such a capacitor gives 0, as a
    schematic does. A C line whose value is not read fails."""
    name, lines = first_subckt(paths, cell)
    farads = 0.0
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4 or any("=" not in word for word in words[4:]):
            raise SpiceError(f"{name}: capacitor not read: {line!r}")
        value = number(words[3], kind=f"{name}: capacitor")
        if {_net(words[1]), _net(words[2])} == {first, second}:
            farads += value
    return farads
