# ------------------------------------------------------------------ model.py
# Peak error, read noise and event loss of suktree
# ---------------------------------------------------------------------------

import dataclasses
import math

import numpy as np
from scipy import signal

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# Sequencer read with SETTLE = 3
CLOCK = 20e-9
SETTLE = 3
READ_CYCLES = 12
SAMPLE_DELAY = (SETTLE + 1) * CLOCK

# CR-RC shaping of the input, 1 us peaking
PEAKING = 1e-6


class ModelError(Exception):
    """A parameter that is missing, not finite or out of its range."""


def finite(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    return value


def positive(name, value):
    value = finite(name, value)
    if value <= 0:
        raise ModelError(f"{name} must be positive, not {value:g}")
    return value


# ------------------------------------------------------------------ noise

def ktc_noise(capacitance, celsius):
    """rms voltage of kT/C"""
    kelvin = celsius + KELVIN
    return math.sqrt(BOLTZMANN * kelvin / positive("capacitance", capacitance))


def thermal_density(resistance, celsius):
    """Thermal noise of a resistor, V/sqrt(Hz)"""
    return math.sqrt(4 * BOLTZMANN * (celsius + KELVIN) * positive("resistance", resistance))


def rms_sum(*terms):
    return math.sqrt(sum(term * term for term in terms))


# ------------------------------------------------------------------ channel

@dataclasses.dataclass
class Channel:
    """Held voltage against the input pin's peak: held = gain * peak + offset."""
    gain: float
    offset: float

    @classmethod
    def through(cls, peaks, helds):
        peaks = np.asarray(peaks, dtype=float)
        helds = np.asarray(helds, dtype=float)
        if peaks.size < 2 or peaks.size != helds.size or np.ptp(peaks) < 0.05:
            raise ModelError("gain and offset need two peaks at least 50 mV apart")
        gain, offset = np.polyfit(peaks, helds, 1)
        return cls(finite("gain", gain), finite("offset", offset))

    def held(self, peak):
        return self.gain * peak + self.offset


@dataclasses.dataclass
class Droop:
    """Hold slope in V/s, straight between the levels where it was taken"""
    levels: tuple
    rates: tuple

    def rate(self, volts):
        return float(np.interp(volts, self.levels, self.rates))

    def change(self, volts, duration):
        if duration < 0:
            raise ModelError(f"the read comes {-duration * 1e9:.1f} ns before the hold is captured")
        return self.rate(volts) * duration


# --------------------------------------------------------------- read path

def share_ratio(c_hold, c_path):
    """Share of the held charge that the path takes at CONNECT"""
    return positive("C_path", c_path) / (positive("C_hold", c_hold) + c_path)


@dataclasses.dataclass
class Path:
    """Granted path between the leaf switch and the buffer.

    At CONNECT the hold (C_hold at V_hold) and the path (C_path at V_path,
    the precharge level less the kick of PRE's fall) settle to one voltage.
    The leaf switch adds its channel and overlap charge Q = q0 + q1 V_hold."""
    c_hold: float
    c_path: float
    precharge: float
    level: float
    q0: float = 0.0
    q1: float = 0.0

    @property
    def ratio(self):
        return share_ratio(self.c_hold, self.c_path)

    def charge(self, hold):
        return self.q0 + self.q1 * hold

    def sharing(self, hold):
        return self.ratio * (self.level - hold)

    def switch(self, hold):
        return self.charge(hold) / (self.c_hold + self.c_path)

    def shared(self, hold):
        return hold + self.sharing(hold) + self.switch(hold)

    def charge_from(self, hold, after):
        """Switch charge that turns hold into after, for the extraction"""
        return (self.c_hold + self.c_path) * after - self.c_hold * hold - self.c_path * self.level

    def with_charge(self, holds, afters):
        charges = [self.charge_from(hold, after) for hold, after in zip(holds, afters)]
        if len(charges) < 2 or np.ptp(holds) < 0.05:
            raise ModelError("the switch charge needs two holds at least 50 mV apart")
        q1, q0 = np.polyfit(holds, charges, 1)
        return dataclasses.replace(self, q0=float(q0), q1=float(q1))


# ------------------------------------------------------------------ buffer

@dataclasses.dataclass
class Buffer:
    """Unity-gain buffer into the ADC.

    Static: out = in + offset + slope * in. Dynamic: an integrator with a
    second pole, A(s) = wu / (s (1 + s/w2)), closed in unity gain, behind a
    slew limit. wu and w2 follow from the loop's crossover and phase margin."""
    offset: float
    slope: float
    crossover: float
    margin_deg: float
    slew_up: float
    slew_down: float

    @property
    def second_pole(self):
        """w2 in rad/s"""
        angle = math.radians(90.0 - self.margin_deg)
        if angle <= 0:
            raise ModelError("a phase margin of 90 degrees or more is not two poles")
        return 2 * math.pi * self.crossover / math.tan(angle)

    @property
    def unity(self):
        """wu in rad/s, from |A(j wc)| = 1"""
        wc = 2 * math.pi * self.crossover
        return wc * math.hypot(1.0, wc / self.second_pole)

    def static(self, volts):
        return volts + self.offset + self.slope * volts

    def closed_loop(self):
        wu, w2 = self.unity, self.second_pole
        return signal.lti([wu * w2], [1.0, w2, wu * w2])

    def remaining(self, step, elapsed):
        """Part of a step still missing at VOUT after elapsed seconds.

        VOUT slews while the error exceeds slew / wu, where the linear
        response would ask more than the slew rate, then settles in two
        poles from there."""
        if elapsed < 0:
            raise ModelError("settling asked before its step")
        sign = 1.0 if step > 0 else -1.0
        slew = self.slew_up if step > 0 else self.slew_down
        linear = slew / self.unity
        size = abs(step)
        slewing = max(0.0, (size - linear) / slew)
        if elapsed <= slewing:
            return sign * (size - slew * elapsed)
        start = min(size, linear)
        _, response = signal.step(self.closed_loop(), T=[0.0, elapsed - slewing])
        return sign * start * (1.0 - response[-1])


# ------------------------------------------------------------- peak error

@dataclasses.dataclass
class Read:
    """CONNECT in seconds after the pulse starts. SAMPLE falls settle after
    it, and PRE falls one cycle before it."""
    connect: float
    settle: float = SAMPLE_DELAY
    precharge_open: float = CLOCK

    @property
    def sample(self):
        return self.connect + self.settle


@dataclasses.dataclass
class Model:
    channel: Channel
    flag_delay: tuple
    capture_after_flag: float
    droop: Droop
    path: Path
    buffer: Buffer

    def flag(self, peak):
        """FLAG after the pulse's start, straight between the measured peaks"""
        peaks, delays = self.flag_delay
        return float(np.interp(peak, peaks, delays))

    def terms(self, peak, read):
        """Signed terms of the peak error, VOUT at SAMPLE less the peak, in V"""
        held = self.channel.held(peak)
        captured = self.flag(peak) + self.capture_after_flag
        droop = self.droop.change(held, read.connect - captured)
        hold = held + droop
        sharing = self.path.sharing(hold)
        switch = self.path.switch(hold)
        bus = hold + sharing + switch
        static = self.buffer.static(bus) - bus

        # VOUT follows two steps: the kick of PRE's fall, then CONNECT.
        kick = self.path.level - self.path.precharge
        before = self.buffer.static(self.path.level)
        residue = (self.buffer.remaining(kick, read.settle + read.precharge_open)
                   + self.buffer.remaining(self.buffer.static(bus) - before, read.settle))
        return {
            "capture": held - peak,
            "droop": droop,
            "sharing": sharing,
            "switch": switch,
            "buffer": static,
            "settling": -residue,
        }

    def error(self, peak, read):
        return sum(self.terms(peak, read).values())


# ------------------------------------------------------------- event loss

def paralyzable_loss(rate, dead_time):
    return 1.0 - math.exp(-rate * dead_time)


def nonparalyzable_loss(rate, dead_time):
    return rate * dead_time / (1.0 + rate * dead_time)


@dataclasses.dataclass
class Traffic:
    events: int
    lost: int
    piled: int
    waits: list

    @property
    def loss(self):
        return self.lost / self.events

    @property
    def pileup(self):
        return self.piled / self.events


def simulate_loss(rate, dead_time, flag_delay, release=0.0, channels=8, events=20000, seed=1,
                  read_time=READ_CYCLES * CLOCK, clock=CLOCK):
    """Poisson arrivals at rate on each channel, one reader for all.

    An accepted event flags flag_delay after its start and waits for the
    reader, which serves flags in their order from the next clock edge. Its
    channel stays dead for dead_time after the start of its last pulse, and
    for release after its read has ended, while HOLD returns from the clear
    far enough for the comparator to end WAIT. An event in the dead time is
    lost, and its own
    tail extends the dead time, so the dead time is paralyzable. A lost
    event that comes before the accepted one's FLAG also spoils that read."""
    rate = positive("rate", rate)
    generator = np.random.default_rng(seed)
    gaps = generator.exponential(1.0 / rate, size=(channels, events))
    arrivals = np.cumsum(gaps, axis=1)
    order = np.argsort(arrivals, axis=None, kind="stable")
    owners, times = np.unravel_index(order, arrivals.shape)[0], arrivals.ravel()[order]
    phases = generator.uniform(0.0, clock, size=times.size)

    dead_until = np.full(channels, -np.inf)
    flag_at = np.full(channels, -np.inf)
    spoiled = np.zeros(channels, dtype=bool)
    reader_free = -np.inf
    lost = piled = 0
    waits = []
    for time, owner, phase in zip(times, owners, phases):
        if time >= dead_until[owner]:
            piled += spoiled[owner]
            spoiled[owner] = False
            flag = time + flag_delay
            start = max(flag, reader_free) + phase
            reader_free = start + read_time
            waits.append(start - flag)
            flag_at[owner] = flag
            dead_until[owner] = max(time + dead_time, reader_free + release)
        else:
            lost += 1
            if time < flag_at[owner]:
                spoiled[owner] = True
            dead_until[owner] = max(dead_until[owner], time + dead_time)
    piled += int(spoiled.sum())
    return Traffic(channels * events, lost, int(piled), waits)
