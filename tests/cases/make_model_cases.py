#!/usr/bin/env python3
# ------------------------------------------------------- make_model_cases.py
# Writes the block tables that tests/test_model.py reads
# ---------------------------------------------------------------------------
"""Each model_*.dat file is generated: rerun this script after changing it."""

import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
SUPPLY = 1.2

# Channel: pulses start at 0.6 us, slice a flags at 2.40 us, slice b at 2.06 us
START = 0.6e-6
PEAKS = (0.15, 0.45)
HELDS = (0.1512, 0.4497)
FLAGS = (2.40e-6, 2.06e-6)

# Droop: +2 mV/us on the low hold, -5 mV/us on the high one
DROOPS = ((0.15, 2e3), (0.45, -5e3))

# Loop gain wu / (s (1 + s / w2))
UNITY_HZ = 50e6
POLE_HZ = 100e6

# Steps: up at 20 V/us, down at 10 V/us
SLEW_UP = 20e6
SLEW_DOWN = 10e6

# Transfer: VOUT = VIN + 0.2 mV - 1e-3 VIN
OFFSET = 0.2e-3
SLOPE = -1e-3

# Exit: CMP rises 0.6 us into the deck
EXIT = 0.6e-6

# Release: the read's clear high from 2.0 to 2.04 us, CMP back 150 ns later
CLEAR = (2.0e-6, 2.04e-6)
RELEASE = 150e-9

# Read: PRE falls 20 ns before CONNECT, L0 from 0.30 to 0.24 V, C_hold 5 pF,
# C_path 100 fF, switch charge 2 fC + 1 fC/V
READ_HOLDS = (0.2, 0.4)
CONNECTS = (0.12e-6, 0.36e-6)
PRECHARGE = 0.30
LEVEL = 0.24
C_HOLD = 5e-12
C_PATH = 100e-15
Q0 = 2e-15
Q1 = 1e-15


def write(name, columns):
    names = list(columns)
    rows = np.column_stack([columns[key] for key in names])
    with open(HERE / name, "w") as handle:
        handle.write(" ".join(f"{key:<15}" for key in names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def edge(time, when, rising=True, width=4e-9):
    share = np.clip((time - when) / width + 0.5, 0.0, 1.0)
    return SUPPLY * (share if rising else 1.0 - share)


def crrc(time, height, start):
    x = np.clip((time - start) / 1e-6, 0.0, None)
    return height * x * np.exp(1 - x)


def channel():
    time = np.unique(np.concatenate([np.arange(0, 2.6e-6, 5e-9), [START + 1e-6]]))
    columns = {"time": time}
    for name, peak, held, flag in zip("ab", PEAKS, HELDS, FLAGS):
        pulse = crrc(time, peak, START)
        columns[f"v(in{name})"] = pulse
        columns[f"v(hold{name})"] = np.where(time < START + 1e-6, np.minimum(pulse, held), held)
        columns[f"v(flag{name})"] = edge(time, flag)
    order = ["time", "v(ina)", "v(inb)", "v(holda)", "v(holdb)", "v(flaga)", "v(flagb)"]
    write("model_channel.dat", {key: columns[key] for key in order})
    # The same run stopped before slice a flags
    short = time < 2.2e-6
    write("model_channel_short.dat", {key: columns[key][short] for key in order})


def droop():
    time = np.arange(0, 4e-6 + 1e-9, 20e-9)
    (low, low_rate), (high, high_rate) = DROOPS
    write("model_droop.dat", {"time": time, "v(holda)": low + low_rate * time, "v(holdb)": high + high_rate * time})
    write("model_droop_swapped.dat", {"time": time, "v(holda)": high + high_rate * time, "v(holdb)": low + low_rate * time})


def loop():
    frequency = np.logspace(4, 9, 201)
    s = 2j * math.pi * frequency
    gain = 2 * math.pi * UNITY_HZ / (s * (1 + s / (2 * math.pi * POLE_HZ)))
    write("model_loop.dat", {"frequency": frequency, "real(loop)": gain.real, "imag(loop)": gain.imag})
    write("model_loop_low.dat", {"frequency": frequency, "real(loop)": gain.real * 1e-6, "imag(loop)": gain.imag * 1e-6})


def step():
    time = np.arange(0, 450e-9, 1e-9)
    up = np.clip(0.1 + SLEW_UP * (time - 50e-9), 0.1, 0.46)
    down = np.clip(0.46 - SLEW_DOWN * (time - 250e-9), 0.1, 0.46)
    out = np.where(time < 250e-9, up, down)
    write("model_step.dat", {"time": time, "v(inp)": out, "v(out)": out})


def transfer():
    inputs = np.arange(0.1, 0.5 + 1e-9, 5e-3)
    write("model_transfer.dat", {"v-sweep": inputs, "v(inp)": inputs, "v(out)": inputs + OFFSET + SLOPE * inputs})


def exit_run():
    time = np.arange(0, 1.2e-6, 5e-9)
    write("model_exit.dat", {"time": time, "v(in)": 0.1 - 0.05 * time / 1e-6, "v(cmp)": edge(time, EXIT),
                             "v(hold)": np.full_like(time, 0.11)})
    write("model_exit_high.dat", {"time": time, "v(in)": 0.1 - 0.05 * time / 1e-6,
                                  "v(cmp)": np.full_like(time, SUPPLY), "v(hold)": np.full_like(time, 0.11)})


def release_run():
    time = np.arange(0, 3.5e-6, 2e-9)
    clear = np.maximum(edge(time, 0.15e-6, rising=False), edge(time, CLEAR[0]) * edge(time, CLEAR[1], rising=False) / SUPPLY)
    cmp = np.minimum(edge(time, 0.4e-6), np.maximum(edge(time, CLEAR[0], rising=False), edge(time, CLEAR[1] + RELEASE)))
    hold = np.full_like(time, 0.11)
    write("model_release.dat", {"time": time, "v(clr)": clear, "v(cmp)": cmp, "v(hold)": hold})
    write("model_release_busy.dat", {"time": time, "v(clr)": clear, "v(cmp)": np.zeros_like(time), "v(hold)": hold})


def read():
    time = np.arange(0, 0.5e-6, 1e-9)
    columns = {"time": time}
    level = np.full_like(time, PRECHARGE)
    bus = np.full_like(time, PRECHARGE)
    for name, hold, connect in zip("ab", READ_HOLDS, CONNECTS):
        after = (C_HOLD * hold + C_PATH * LEVEL + Q0 + Q1 * hold) / (C_HOLD + C_PATH)
        columns[f"v(hold{name})"] = np.where(time < connect, hold, after)
        open_window = (time >= connect - 20e-9) & (time < connect)
        level = np.where(open_window, LEVEL, level)
        closed = (time >= connect) & (time < connect + 100e-9)
        level = np.where(closed, after, level)
        bus = np.where(closed, after, bus)
        columns[f"v(sel{name})"] = edge(time, connect) * (time < connect + 100e-9)
    columns["v(l0)"] = level
    columns["v(bus)"] = bus
    columns["v(vout)"] = bus + OFFSET
    order = ["time", "v(holda)", "v(holdb)", "v(l0)", "v(bus)", "v(vout)", "v(sela)", "v(selb)"]
    write("model_read.dat", {key: columns[key] for key in order})


def garbled():
    with open(HERE / "model_garbled.dat", "w") as handle:
        handle.write("time            v(holda)        v(holdb)\n")
        handle.write("0.000000000e+00 1.500000000e-01 4.500000000e-01\n")
        handle.write("2.000000000e-08 1.500000000e-01 4.5000x0000e-01\n")


if __name__ == "__main__":
    channel()
    droop()
    loop()
    step()
    transfer()
    exit_run()
    release_run()
    read()
    garbled()
