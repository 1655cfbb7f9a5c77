# ----------------------------------------------------------------- blocks.py
# Model parameters from the block runs' tables and logs
# ---------------------------------------------------------------------------

import math
import re

import numpy as np

from suktree import model
from suktree.reads import TERM, MeasureError, column, crossings, deck_lines, load_table, spice_number, value_at

# HOLD is taken this long after FLAG, once charging is off and its kick has settled
CAPTURE_AFTER_FLAG = 20e-9

# Droop slopes are fitted from here on, after the release of .ic
DROOP_FROM = 1e-6

# The path level and the hold are taken this long before CONNECT
BEFORE_CONNECT = 1e-9

RESULT = re.compile(r"^(cap|noise)\s+(\w+)\s+(\S+)\s*$")


# -------------------------------------------------------------- log values

def results(text, kind):
    """'kind name value' lines that a deck echoes, as floats"""
    found = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if match and match.group(1) == kind:
            try:
                value = float(match.group(3))
            except ValueError:
                raise MeasureError(f"{match.group(2)} is not a number: {match.group(3)!r}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{match.group(2)} is not finite")
            found[match.group(2)] = value
    return found


def need(found, *names):
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the log has no {', '.join(missing)}")
    return [found[name] for name in names]


def first_crossing(time, volts, level, falling=False, after=-math.inf):
    found = [when for when in crossings(time, volts, level, falling) if when > after]
    if not found:
        raise MeasureError(f"no {'falling' if falling else 'rising'} crossing of {level:.3f} V")
    return found[0]


# ------------------------------------------------------------------ channel

def channel(path, supply, start):
    """Peaks, holds and FLAG delays of the channel deck's slices a and b"""
    table = load_table(path)
    time = table["time"]
    if time[-1] < start + 1.5 * model.PEAKING:
        raise MeasureError(f"{path} stops at {time[-1] * 1e6:.3f} us, before the pulses have passed their peaks")
    peaks, helds, delays = [], [], []
    for slice_name in ("a", "b"):
        volts = column(table, f"in{slice_name}")
        flag = first_crossing(time, column(table, f"flag{slice_name}"), supply / 2, after=start)
        captured = flag + CAPTURE_AFTER_FLAG
        if captured > time[-1]:
            raise MeasureError(f"slice {slice_name} flags at {flag * 1e6:.3f} us, too late for {path}")
        peaks.append(float(volts[time >= start].max()))
        helds.append(value_at(time, column(table, f"hold{slice_name}"), captured))
        delays.append(flag - start)
    return peaks, helds, delays


# ------------------------------------------------------------------ droop

def droop(path):
    """Mean level and slope of each hold after the release"""
    table = load_table(path)
    time = table["time"]
    window = time >= DROOP_FROM
    if np.count_nonzero(window) < 10 or time[-1] < DROOP_FROM + 1e-6:
        raise MeasureError(f"{path} is too short for a droop slope")
    levels, rates = [], []
    for name in ("holda", "holdb"):
        volts = column(table, name)[window]
        slope, _ = np.polyfit(time[window], volts, 1)
        levels.append(float(volts.mean()))
        rates.append(float(slope))
    order = np.argsort(levels)
    return model.Droop(tuple(np.array(levels)[order]), tuple(np.array(rates)[order]))


# ------------------------------------------------------------------ reads

def read(path, supply, settle):
    """Path levels and holds around each CONNECT of the read deck"""
    table = load_table(path)
    time = table["time"]
    precharge, levels, holds, afters, outputs = [], [], [], [], []
    for slice_name in ("a", "b"):
        connect = first_crossing(time, column(table, f"sel{slice_name}"), supply / 2)
        sample = connect + settle
        if sample > time[-1]:
            raise MeasureError(f"{path} stops before the sample of slice {slice_name}")
        before = connect - BEFORE_CONNECT
        precharge.append(value_at(time, column(table, "l0"), connect - model.CLOCK - 2 * BEFORE_CONNECT))
        levels.append(value_at(time, column(table, "l0"), before))
        holds.append(value_at(time, column(table, f"hold{slice_name}"), before))
        afters.append(value_at(time, column(table, f"hold{slice_name}"), sample))
        outputs.append(value_at(time, column(table, "vout"), sample))
    return {"precharge": float(np.mean(precharge)), "level": float(np.mean(levels)),
            "holds": holds, "afters": afters, "outputs": outputs}


# ------------------------------------------------------------------ buffer

def transfer(path, low=0.1, high=0.5):
    """Offset and slope of VOUT - VIN over the input range"""
    table = load_table(path)
    inputs, outputs = column(table, "inp"), column(table, "out")
    inside = (inputs >= low - 1e-9) & (inputs <= high + 1e-9)
    if np.count_nonzero(inside) < 5:
        raise MeasureError(f"{path} has too few points between {low} and {high} V")
    slope, offset = np.polyfit(inputs[inside], outputs[inside] - inputs[inside], 1)
    return float(offset), float(slope)


def loop(path):
    """Crossover frequency and phase margin of the loop gain"""
    table = load_table(path)
    frequency = table["time"]
    gain = column(table, "real(loop)") + 1j * column(table, "imag(loop)")
    magnitude = np.abs(gain)
    below = np.nonzero((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))[0]
    if below.size == 0:
        raise MeasureError(f"the loop gain in {path} never falls through 1")
    k = below[0]
    share = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    crossover = math.exp(math.log(frequency[k]) + share * (math.log(frequency[k + 1]) - math.log(frequency[k])))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    at = float(np.interp(math.log(crossover), np.log(frequency), phase))
    margin = (180.0 + at) % 360.0
    return float(crossover), float(margin)


def slew(path):
    """Fastest rise and fall of VOUT on the large steps, V/s"""
    table = load_table(path)
    time, volts = table["time"], column(table, "out")
    rate = np.diff(volts) / np.diff(time)
    if rate.max() <= 0 or rate.min() >= 0:
        raise MeasureError(f"{path} holds no step both ways")
    return float(rate.max()), float(-rate.min())


# ------------------------------------------------------------------ exit

def exit_time(path, supply, shift):
    """Time after the pulse's start at which CMP rises on the tail"""
    table = load_table(path)
    time, cmp = table["time"], column(table, "cmp")
    if cmp[0] > supply / 2:
        raise MeasureError(f"CMP starts high in {path}, so the channel never was in WAIT")
    return shift + first_crossing(time, cmp, supply / 2)


def release_time(path, supply, clear_at=1.0e-6):
    """Time from the fall of a clear after clear_at to the rise of CMP, which ends WAIT"""
    table = load_table(path)
    time, clear, cmp = table["time"], column(table, "clr"), column(table, "cmp")
    rise = first_crossing(time, clear, supply / 2, after=clear_at)
    fall = first_crossing(time, clear, supply / 2, falling=True, after=rise)
    if value_at(time, cmp, rise) < supply / 2:
        raise MeasureError(f"CMP is low before the clear in {path}, so the channel was not at rest")
    return first_crossing(time, cmp, supply / 2, after=fall) - fall


# ------------------------------------------------------------------ slicemc

SAMPLE = re.compile(r"meas tran out_([a-z]) find v\(vout\) at=(\S+)")
MEASURED = re.compile(r"^(peak|out)_([a-z])\s*=\s*(\S+)")


def slicemc_reads(path):
    """Pulse height, start and sample time of every slice of the deck"""
    heights, starts, samples = {}, {}, {}
    for line in deck_lines(path):
        source = re.fullmatch(r"bsrc([a-z])", line.split()[0].lower())
        if source:
            terms = TERM.findall(line.lower())
            if len(terms) != 1:
                raise MeasureError(f"{path}: {line.split()[0]} is not one pulse")
            heights[source.group(1)] = float(terms[0][0])
            starts[source.group(1)] = spice_number(terms[0][1])
        sample = SAMPLE.search(line)
        if sample:
            samples[sample.group(1)] = spice_number(sample.group(2))
    if not samples or set(samples) != set(heights):
        raise MeasureError(f"{path}: the sampled slices {sorted(samples)} are not the pulsed ones {sorted(heights)}")
    return heights, starts, samples


def slicemc(path, log):
    """Each slice's input peak, its error at VOUT and its sample time after the pulse's start"""
    values = {}
    for line in log.splitlines():
        found = MEASURED.match(line.strip())
        if found:
            try:
                values[found.group(1), found.group(2)] = float(found.group(3))
            except ValueError:
                raise MeasureError(f"{line.strip()!r} holds no number") from None
    heights, starts, samples = slicemc_reads(path)
    cases = []
    for name in sorted(heights):
        if ("peak", name) not in values or ("out", name) not in values:
            raise MeasureError(f"the log has no peak or VOUT of slice {name}")
        peak = values["peak", name]
        if abs(peak - heights[name]) > 5e-3:
            raise MeasureError(f"slice {name} peaks at {peak:.4f} V, not at the {heights[name]} V that its source applies")
        cases.append((name, peak, values["out", name] - peak, samples[name] - starts[name]))
    return cases
