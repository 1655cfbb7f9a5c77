#!/usr/bin/env python3
# ------------------------------------------------------------- make_cases.py
# Writes the tables and decks that tests/test_reads.py reads
# ---------------------------------------------------------------------------
"""Each table is generated: rerun this script after changing it."""

import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
SUPPLY = 1.2
STEP = 10e-9
END = 3.5e-6


def crrc(time, start, peak):
    x = np.clip((time - start) / 1e-6, 0, None)
    return peak * x * np.exp(1 - x)


def pulse(time, start, width):
    return np.where((time >= start) & (time < start + width), SUPPLY, 0.0)


def table(reads, events, grants=None, end=END):
    """reads: (sample fall time, channel, vout); events: (start, channel, peak);
    grants: (start, stop, channel), by default the read's channel through its read."""
    time = np.arange(0, end + STEP / 2, STEP)
    columns = {f"in{channel}": np.zeros_like(time) for channel in range(8)}
    for start, channel, peak in events:
        columns[f"in{channel}"] += crrc(time, start, peak)
    vout = np.full_like(time, 0.3)
    sample = np.zeros_like(time)
    bits = {f"addr{bit}": np.zeros_like(time) for bit in range(3)}
    valid = np.zeros_like(time)
    for when, channel, volts in reads:
        window = (time >= when - 200e-9) & (time < when + 40e-9)
        # VOUT moves while SAMPLE is high, so only its falling edge gives the right value
        vout = np.where(window & (time < when - 50e-9), volts - 0.05, vout)
        vout = np.where((time >= when - 50e-9) & (time < when - 15e-9), volts - 0.02, vout)
        vout = np.where((time >= when - 15e-9) & (time < when + 40e-9), volts, vout)
        sample += pulse(time, when - 40e-9, 40e-9)
        valid = np.where(window, SUPPLY, valid)
        for bit in range(3):
            if channel >> bit & 1:
                bits[f"addr{bit}"] = np.where(window, SUPPLY, bits[f"addr{bit}"])
    columns |= {"vout": vout, "sample": sample, **bits, "valid": valid}
    for channel in range(8):
        columns[f"gnt{channel}"] = np.zeros_like(time)
    if grants is None:
        grants = [(when - 200e-9, when + 40e-9, channel) for when, channel, _ in reads]
    for start, stop, channel in grants:
        columns[f"gnt{channel}"] = np.where((time >= start) & (time < stop), SUPPLY, columns[f"gnt{channel}"])
    return time, columns


def deck(name, events, stop):
    """A deck's source lines and .tran, as the benches write them."""
    lines = [f"* {name}, events of a generated table", ""]
    for channel in range(8):
        terms = [f"{peak:.2f}*((time-{start * 1e9:.1f}n)/1u)*exp(1-(time-{start * 1e9:.1f}n)/1u)*(time>{start * 1e9:.1f}n)"
                 for start, event_channel, peak in events if event_channel == channel]
        if terms:
            lines.append(f"bsrc{channel} src{channel} 0 v = " + "\n+ + ".join(terms))
    lines += ["", f".tran 0.5n {stop * 1e6:.2f}u 0 1n", ".end", ""]
    (HERE / name).write_text("\n".join(lines))


def write(name, time, columns):
    names = list(columns)
    with open(HERE / name, "w") as handle:
        handle.write(" ".join(["time", *(f"v({key})" for key in names)]) + "\n")
        for index in range(len(time)):
            handle.write(" ".join(f"{value:.6g}" for value in [time[index], *(columns[key][index] for key in names)]) + "\n")



def main():
    events = [(0.5e-6, 3, 0.45), (1.5e-6, 5, 0.15)]
    deck("two_reads.sp", events, END)
    write("two_reads.dat", *table([(2.0e-6, 3, 0.45 + 0.005), (3.0e-6, 5, 0.15 - 0.012)], events))
    write("two_reads_swapped.dat", *table([(2.0e-6, 3, 0.45 - 0.012), (3.0e-6, 5, 0.15 + 0.005)], events))
    write("misaddressed.dat", *table([(2.0e-6, 3, 0.45), (3.0e-6, 4, 0.15)], events))
    write("missed.dat", *table([(2.0e-6, 3, 0.45)], events))
    write("overlap.dat", *table([(2.0e-6, 3, 0.45), (3.0e-6, 5, 0.15)], events,
                                grants=[(1.9e-6, 2.2e-6, 3), (2.1e-6, 3.2e-6, 5)]))
    write("no_overlap.dat", *table([(2.0e-6, 3, 0.45), (3.0e-6, 5, 0.15)], events,
                                   grants=[(1.9e-6, 2.1e-6, 3), (2.15e-6, 3.2e-6, 5)]))

    # grants on uneven simulator points: channel 5 rises 0.2 ns before
    # channel 3 falls, between two points of the 10 ns grid
    points = np.array([0, 1.9e-6, 1.9001e-6, 2.1497e-6, 2.1498e-6, 2.1499e-6, 2.1500e-6, 2.1501e-6, 3.2e-6, 3.2001e-6, END])
    for name, fall in (("short_overlap_grants.dat", 2.15e-6), ("simulator_grants.dat", 2.1498e-6)):
        rise = 2.1498e-6
        grants = {f"gnt{channel}": np.zeros_like(points) for channel in range(8)}
        grants["gnt3"] = np.where((points >= 1.9001e-6) & (points < fall), SUPPLY, 0.0)
        grants["gnt5"] = np.where((points >= rise + (fall == rise) * 1e-10) & (points < 3.2001e-6), SUPPLY, 0.0)
        write(name, points, grants)

    # the address says channel 5 while the leaf grant of channel 4 is high
    write("wrong_grant.dat", *table([(2.0e-6, 3, 0.45), (3.0e-6, 5, 0.15)], events,
                                    grants=[(1.8e-6, 2.04e-6, 3), (2.8e-6, 3.04e-6, 4)]))

    # cut short of the stop time, and with the peak of IN5 taken out
    time, columns = table([(2.0e-6, 3, 0.45), (3.0e-6, 5, 0.15)], events)
    keep = time < 2.5e-6
    write("cut.dat", time[keep], {name: values[keep] for name, values in columns.items()})
    write("no_peak.dat", time, columns | {"in5": np.zeros_like(time)})
    write("extra_peak.dat", time, columns | {"in2": crrc(time, 1.0e-6, 0.3)})

    # channel 5 misses its first peak, tracks its second and is read 2 mV high
    lost = [(0.2e-6, 5, 0.30), (2.7e-6, 5, 0.20)]
    end = 5.0e-6
    deck("lost_first.sp", lost, end)
    time = np.arange(0, end + STEP / 2, STEP)
    second = (crrc(time, 0.2e-6, 0.30) + crrc(time, 2.7e-6, 0.20))[time > 3e-6].max()
    write("lost_first.dat", *table([(4.5e-6, 5, second + 0.002)], lost, end=end))

    # channel 2 is read on a 0.299 V peak before a pile-up rises past it
    # 1.2 us later, and is read again on the pile-up
    piled = [(0.5e-6, 2, 0.299), (1.9e-6, 2, 0.35)]
    end = 5.0e-6
    deck("pile_up.sp", piled, end)
    time = np.arange(0, end + STEP / 2, STEP)
    top = (crrc(time, 0.5e-6, 0.299) + crrc(time, 1.9e-6, 0.35))[time > 2e-6].max()
    write("pile_up.dat", *table([(2.3e-6, 2, 0.299 + 0.002), (4.5e-6, 2, top - 0.003)], piled, end=end))

    text = (HERE / "two_reads.dat").read_text().split("\n")
    text[41] = text[41].replace(text[41].split()[3], "nan?", 1)
    (HERE / "garbled.dat").write_text("\n".join(text[:200]))
    (HERE / "no_sample.dat").write_text("time v(in0)\n0 0\n1e-9 0.1\n")


if __name__ == "__main__":
    main()
