#!/usr/bin/env python3
"""Type out the whole-macro testbenches (pattern, access, wake, read_power, standby)."""
import os
import sys

PERIOD = 10e-9
FIRST_EDGE = 10e-9
EDGE = 100e-12
LAUNCH = 0.2e-9
BITS = 16
CHECKER = 0x5555


def word_bits(word):
    return [(word >> bit) & 1 for bit in range(BITS)]


def checker(address):
    return CHECKER if address % 2 == 0 else CHECKER ^ 0xFFFF


class Sequence:
    """Per-cycle pin values and the reads to check.

    Cycle k is sampled at rising edge k, at FIRST_EDGE + k * PERIOD. Its
    inputs are launched LAUNCH after the edge before, as a user's flops on the
    same clock would launch them.
    """

    def __init__(self):
        self.cycles = []
        self.pd_events = []
        self.clock_gaps = []
        self.reads = []

    def edge(self, cycle):
        return FIRST_EDGE + cycle * PERIOD

    def idle(self, count=1):
        for _ in range(count):
            self.cycles.append(dict(ce=0, we=0, address=0, data=None))

    def write(self, address, word):
        self.cycles.append(dict(ce=1, we=1, address=address, data=word))

    def read(self, address, expect):
        self.reads.append((len(self.cycles), expect))
        self.cycles.append(dict(ce=1, we=0, address=address, data=None))

    def pd(self, time, level):
        self.pd_events.append((time, level))

    def stop_clock(self, first_cycle, last_cycle):
        self.clock_gaps.append((first_cycle, last_cycle))

    def end(self):
        return self.edge(len(self.cycles)) + 3e-9

    def pin_pwl(self, value_of):
        points = [(0.0, value_of(self.cycles[0]))]
        level = points[0][1]
        for cycle, values in enumerate(self.cycles[1:], start=1):
            new = value_of(values)
            if new != level:
                start = self.edge(cycle - 1) + LAUNCH
                points += [(start, level), (start + EDGE, new)]
                level = new
        return points

    def clock_pwl(self):
        points = [(0.0, 0)]
        for cycle in range(len(self.cycles) + 1):
            if any(first <= cycle <= last for first, last in self.clock_gaps):
                continue
            rise = self.edge(cycle) - EDGE / 2
            fall = rise + PERIOD / 2
            points += [(rise, 0), (rise + EDGE, 1), (fall, 1), (fall + EDGE, 0)]
        return points

    def pd_pwl(self):
        points = [(0.0, 1)]
        level = 1
        for time, new in self.pd_events:
            points += [(time - EDGE / 2, level), (time + EDGE / 2, new)]
            level = new
        return points


def pwl(name, node, points):
    body = " ".join(f"{time * 1e9:.3f}n {{vdd*{level}}}" for time, level in points)
    return f"v{name} {node}_source 0 pwl({body})\nr{name} {node}_source {node} 50"


def bit_of(values, bit):
    return 0 if values["data"] is None else (values["data"] >> bit) & 1


def sources(sequence):
    lines = [
        "vdd vdd 0 {vdd}",
        "vvwl vwl 0 {vwl}",
        "vbench vbench 0 {vdd}",
        pwl("clk", "clk", sequence.clock_pwl()),
        pwl("pd", "pd", sequence.pd_pwl()),
        pwl("ce", "ce", sequence.pin_pwl(lambda values: values["ce"])),
        pwl("we", "we", sequence.pin_pwl(lambda values: values["we"])),
    ]
    for bit in range(4):
        lines.append(pwl(f"a{bit}", f"a{bit}", sequence.pin_pwl(lambda values, bit=bit: (values["address"] >> bit) & 1)))
    for bit in range(BITS):
        # data pins hold their last value, as a user's register would
        last = [0]

        def data(values, bit=bit, last=last):
            if values["data"] is not None:
                last[0] = (values["data"] >> bit) & 1
            return last[0]

        lines.append(pwl(f"d{bit}", f"d{bit}", sequence.pin_pwl(data)))
    return "\n".join(lines)


def macro():
    address = " ".join(f"a{bit}" for bit in range(4))
    data = " ".join(f"d{bit}" for bit in range(BITS))
    q = " ".join(f"q{bit}" for bit in range(BITS))
    lines = [f"xdut clk ce we {address} {data} pd {q} ready vdd vwl 0 bagel_store", "", "* user's capture register"]
    for bit in range(BITS):
        lines.append(f"xcapture{bit} captured{bit} captured_n{bit} clk q{bit} vbench vbench 0 sg13g2_dfrbp_1")
        lines.append(f"cq{bit} q{bit} 0 8f")
    lines.append("xready ready_captured ready_captured_n clk ready vbench vbench 0 sg13g2_dfrbp_1")
    return "\n".join(lines)


def check_reads(sequence, step):
    """Control lines that count wrong captured bits, on a linearized plot."""
    lines = ["let errors = 0"]
    for cycle, expect in sequence.reads:
        sample = round((sequence.edge(cycle + 1) + 2e-9) / step)
        for bit, value in enumerate(word_bits(expect)):
            test = f"v(captured{bit})[{sample}] {'<' if value else '>'} v(vbench)[{sample}]/2"
            lines.append(f"let errors = errors + ({test})")
    return lines


def header(title):
    return [title, ".include ../cells/bagel_store.spice", ".option method=gear reltol=1e-3 klu", ""]


def deck(title, sequence, body_control, step=0.5e-9, extra=()):
    lines = header(title)
    lines += [sources(sequence), "", macro(), *extra, "", ".control", "set num_threads=1"]
    lines += body_control(sequence, step)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def wake_up(sequence):
    sequence.idle(2)
    sequence.pd(sequence.edge(1) + PERIOD / 2, 0)
    sequence.idle(1)


def pattern():
    sequence = Sequence()
    wake_up(sequence)
    for address in range(16):
        sequence.write(address, checker(address))
    for address in range(16):
        sequence.read(address, checker(address))
        sequence.write(address, checker(address) ^ 0xFFFF)
    for address in reversed(range(16)):
        sequence.read(address, checker(address) ^ 0xFFFF)
        sequence.write(address, checker(address))
    for address in range(16):
        sequence.read(address, checker(address))
    sequence.idle(2)

    def control(sequence, step):
        return [
            "save v(captured0) " + " ".join(f"v(captured{bit})" for bit in range(1, BITS)) + " v(vbench)",
            f"tran {step * 1e9:.3f}n {sequence.end() * 1e9:.1f}n",
            "linearize",
            *check_reads(sequence, step),
            f"let reads = {len(sequence.reads)}",
            "print errors reads",
        ]

    return deck("pattern: checkerboard, address walk and inverse", sequence, control)


def main(directory):
    decks = {"pattern.sp": pattern()}
    for name, text in decks.items():
        with open(os.path.join(directory, name), "w") as handle:
            handle.write(text)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "benches")
