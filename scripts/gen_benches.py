#!/usr/bin/env python3
"""Type out the whole-macro testbenches (pattern, access, wake, read_power, standby)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model.timing import EDGE, FIRST_EDGE, HOLD, PERIOD, SETUP  # noqa: E402

BITS = 16
CHECKER = 0x5555
REQUEST_PERIOD = 32
ROWS = 16
HEADER_CURRENT = "@n.xdut.xpower.xheader.nsg13_lv_pmos[ids]"


def word_bits(word):
    return [(word >> bit) & 1 for bit in range(BITS)]


def checker(address):
    return CHECKER if address % 2 == 0 else CHECKER ^ 0xFFFF


class Sequence:
    """Per-cycle pin values and the reads to check.

    Cycle k is sampled at rising edge k, at FIRST_EDGE + k * PERIOD. Its
    inputs cross half the supply HOLD after the edge before, as a user's flops
    on the same clock would launch them, or SETUP before their own edge when
    the cycle is late.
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
            self.cycles.append(dict(ce=0, we=0, address=0, data=None, late=False))

    def write(self, address, word, late=False):
        self.cycles.append(dict(ce=1, we=1, address=address, data=word, late=late))

    def read(self, address, expect, late=False, data=None):
        """A read; `data` moves the D pins, which a read ignores."""
        self.check(len(self.cycles) + 1, expect)
        self.cycles.append(dict(ce=1, we=0, address=address, data=data, late=late))

    def check(self, cycle, expect):
        """Compare the user's capture register after rising edge `cycle`."""
        self.reads.append((cycle, expect))

    def pd(self, time, level):
        self.pd_events.append((time, level))

    def stop_clock(self, first_cycle, last_cycle):
        self.clock_gaps.append((first_cycle, last_cycle))

    def pd_high(self, time):
        level = 1
        for event, new in self.pd_events:
            if event < time:
                level = new
        return level == 1

    def end(self):
        return self.edge(len(self.cycles)) + 3e-9

    def pin_pwl(self, value_of):
        points = [(0.0, value_of(self.cycles[0]))]
        level = points[0][1]
        for cycle, values in enumerate(self.cycles[1:], start=1):
            new = value_of(values)
            if new != level:
                start = self.edge(cycle - 1) + HOLD - EDGE / 2
                if values["late"]:
                    start = self.edge(cycle) - SETUP - EDGE / 2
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


def refreshes(sequence):
    """Rows that the controller refreshes, as (cycle, row) pairs.

    The timer restarts at the first edge that samples PD low and raises a
    request at every 32nd edge from there, which waits for an edge with CE low.
    """
    served = []
    since_wake, pending, row = 0, False, 0
    for cycle, values in enumerate(sequence.cycles):
        if any(first <= cycle <= last for first, last in sequence.clock_gaps):
            continue
        if sequence.pd_high(sequence.edge(cycle)):
            since_wake, pending, row = 0, False, 0
            continue
        if pending and not values["ce"]:
            served.append((cycle, row))
            pending, row = False, (row + 1) % ROWS
        since_wake += 1
        if since_wake % REQUEST_PERIOD == 0:
            pending = True
    return served


def pwl(name, node, points):
    body = " ".join(f"{time * 1e9:.3f}n {{vdd*{level}}}" for time, level in points)
    # 100 um of route to the pin
    return f"v{name} {node}_source 0 pwl({body})\nr{name} {node}_source {node} 50\ncw{name} {node} 0 17f"


def bit_of(values, bit):
    return 0 if values["data"] is None else (values["data"] >> bit) & 1


def sources(sequence):
    lines = [
        "vdd vdd 0 {vdd}",
        "vvwl vwl 0 {vwl}",
        "vbench vbench 0 {vdd}",
        pwl("clk", "clk", sequence.clock_pwl()),
        # the user's registers hang on their own branch of the clock tree, not on the macro's pin
        "rclk_user clk_source clk_user 50",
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
        lines.append(f"xcapture{bit} captured{bit} captured_n{bit} clk_user q{bit} vbench vbench 0 sg13g2_dfrbp_1")
        lines.append(f"cq{bit} q{bit} 0 8f")
    lines.append("xready ready_captured ready_captured_n clk_user ready vbench vbench 0 sg13g2_dfrbp_1")
    return "\n".join(lines)


def check_reads(sequence, step):
    """Control lines that count wrong captured bits, on a linearized plot."""
    lines = ["let errors = 0"]
    for cycle, expect in sequence.reads:
        sample = round((sequence.edge(cycle) + 2e-9) / step)
        for bit, value in enumerate(word_bits(expect)):
            # lt and gt, since a bare < or > redirects a control line
            test = f"v(captured{bit})[{sample}] {'lt' if value else 'gt'} v(vbench)[{sample}]/2"
            lines.append(f"let errors = errors + ({test})")
    return lines


def check_refresh(sequence, cycle, row, name="wordline_errors"):
    """Control lines that count missing and stray wordlines in a refresh cycle.

    The refreshed row's RWL must rise in the high phase and its WWL in the low
    phase, and no other row's. The peaks are taken on the simulator's own time
    points, before linearize, because an RWL pulse at ff is narrower than a
    print step. The count is left in the variable `name`, which outlives the
    plot, and a missing wordline leaves it undefined.
    """
    start, middle, stop = sequence.edge(cycle), sequence.edge(cycle) + PERIOD / 2, sequence.edge(cycle + 1)
    lines = [
        f"let high_phase = (time ge {start:.4g}) * (time le {middle:.4g})",
        f"let low_phase = (time ge {middle:.4g}) * (time le {stop:.4g})",
    ]
    wrong = []
    for other in range(ROWS):
        for line, phase, half in (("rwl", "high_phase", "v(vbench)[0]/2"), ("wwl", "low_phase", "v(vwl)[0]/2")):
            flag = f"{line}{other}_wrong"
            test = "lt" if other == row else "gt"
            lines.append(f"let {flag} = vecmax(v(xdut.{line}{other}) * {phase}) {test} {half}")
            wrong.append(flag)
    lines += [f"let {name} = {' + '.join(wrong)}", f'set {name} = "$&{name}"']
    return lines


def crossing(name, vector, start, stop, step, threshold):
    """Time from `start` until `vector` last crosses `threshold` before `stop`, on a linearized plot.

    Takes the last sample on the starting side, so a signal that crosses and
    glitches back is timed at its final crossing, and one that never crosses
    gives the whole window.
    """
    first, last = round(start / step), round(stop / step)
    return [
        f"let side = ({vector}[{first},{last}] - {threshold}) * ({vector}[{first}] - {threshold})",
        "let kept = side gt 0",
        f"let {name} = vecmax(kept * (vector(length(kept)) + 1)) * {step:.4g}",
    ]


def largest(vector, start, stop, step):
    return f"vecmax({vector}[{round(start / step)},{round(stop / step)}])"


def keep_largest(name, value):
    return f"let {name} = {name} + ({value} gt {name}) * ({value} - {name})"


def keep_smallest(name, value):
    return f"let {name} = {name} + ({value} lt {name}) * ({value} - {name})"


def header(title):
    return [title, ".include ../cells/bagel_store.spice", ""]


def gear(corner, instant):
    """Gear in place of the configuration's damped trapezoidal integration.

    Gear with the same trtol runs a deck to its end that the trapezoidal
    setting stops with "timestep too small" near a sense event, at about 40 %
    more Newton iterations.
    """
    return [f"* gear in place of damped trapezoidal integration: with it this run stops at {corner}",
            f"* (timestep too small at {instant}, doc/design_notes.rst); gear, same trtol, runs to the end",
            ".option method=gear"]


def deck(title, sequence, body_control, step=0.5e-9, extra=()):
    lines = header(title)
    lines += [sources(sequence), "", macro(), *extra, "", ".control", "set num_threads=1"]
    lines += body_control(sequence, step)
    lines += ["rusage all", ".endc", ".end", ""]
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

    # walk up
    # the inverse of word 7 has D and WE launched at the setup limit, and the
    # read after the inverse of word 10 moves D and WE at the hold limit
    setup_word, hold_word = 7, 10
    for address in range(16):
        data = checker(hold_word) if address == hold_word + 1 else None
        sequence.read(address, checker(address), data=data)
        sequence.write(address, checker(address) ^ 0xFFFF, late=address == setup_word)

    # the request raised during the walk up is served in the idle cycle, so
    # the walk down reads every word after row 0 has been written back from
    # its sense latches. the read of row 1 just before leaves the data flops
    # holding the word that row 0 does not.
    sequence.read(1, checker(1) ^ 0xFFFF)
    first_refresh = len(sequence.cycles)
    sequence.idle()

    # walk down
    # it starts at row 14 and ends at row 15, so every read moves Q
    for address in [*reversed(range(15)), 15]:
        sequence.read(address, checker(address) ^ 0xFFFF)

    # the next request refreshes row 1 while the sense latches still hold row
    # 0, its inverse, so every bit of the write-back flips them
    second_refresh = len(sequence.cycles)
    sequence.idle()
    sequence.read(0, checker(0) ^ 0xFFFF)
    sequence.read(1, checker(1) ^ 0xFFFF)
    sequence.idle(2)

    refreshed = refreshes(sequence)
    if refreshed[:2] != [(first_refresh, 0), (second_refresh, 1)]:
        raise SystemExit(f"pattern: refreshes {refreshed}, expected row 0 in cycle {first_refresh} "
                         f"and row 1 in cycle {second_refresh}")
    for (_, before), (cycle, after) in zip(sequence.reads, sequence.reads[1:]):
        if before == after:
            raise SystemExit(f"pattern: the read checked at edge {cycle} leaves Q at {after:#06x}")
    wordlines = " ".join(f"v(xdut.rwl{row}) v(xdut.wwl{row})" for row in range(ROWS))

    def control(sequence, step):
        return [
            "save v(captured0) " + " ".join(f"v(captured{bit})" for bit in range(1, BITS))
            + f" v(vbench) v(vwl) {wordlines}",
            f"tran {step * 1e9:.3f}n {sequence.end() * 1e9:.1f}n",
            *check_refresh(sequence, first_refresh, 0, "first_wordline_errors"),
            *check_refresh(sequence, second_refresh, 1, "second_wordline_errors"),
            "linearize",
            *check_reads(sequence, step),
            "let wordline_errors = $first_wordline_errors + $second_wordline_errors",
            "let errors = errors + wordline_errors",
            f"let reads = {len(sequence.reads)}",
            "print errors reads wordline_errors",
        ]

    return deck("pattern: checkerboard, address walk and inverse with writes at the setup and hold limits, "
                "refreshes between and after the walks", sequence, control)


def access():
    sequence = Sequence()
    wake_up(sequence)
    sequence.write(0, CHECKER)
    sequence.write(5, CHECKER ^ 0xFFFF)
    sequence.idle()
    measured = []
    for address in (0, 5, 0, 5):
        measured.append((len(sequence.cycles), address))
        sequence.read(address, CHECKER if address == 0 else CHECKER ^ 0xFFFF, late=True)
    sequence.idle(2)
    step = 0.01e-9

    def control(sequence, step):
        nodes = " ".join(f"v(q{bit})" for bit in range(BITS))
        rbl = " ".join(f"v(xdut.rbl{bit})" for bit in range(BITS))
        lines = [
            f"save {nodes} {rbl} v(xdut.rblref) v(xdut.sae) v(vdd) v(vbench) " + " ".join(f"v(captured{bit})" for bit in range(BITS)),
            f"tran {step * 1e9:.3f}n {sequence.end() * 1e9:.1f}n 0 0.05n",
            "linearize",
            "let half = v(vdd)[0] / 2",
            "let t_access = 0",
        ]
        # the first measured read follows a write, so Q moves from its
        # power-up state; only reads that toggle every bit are timed
        for cycle, address in measured[1:]:
            start, stop = sequence.edge(cycle), sequence.edge(cycle + 1)
            for bit in range(BITS):
                lines += crossing("t_bit", f"v(q{bit})", start, stop, step, "half")
                lines.append(keep_largest("t_access", "t_bit"))
        cycle, address = measured[2]
        start, stop = sequence.edge(cycle), sequence.edge(cycle) + PERIOD / 2
        lines += crossing("t_sae", "v(xdut.sae)", start, stop, step, "half")
        lines.append(f"let at_sae = nint(({start:.4g} + t_sae) / {step:.4g})")
        lines += ["let dv_one = 10", "let dv_zero = 10"]
        for bit in range(BITS):
            value = f"(v(xdut.rblref)[at_sae] - v(xdut.rbl{bit})[at_sae])"
            if (CHECKER >> bit) & 1:
                lines.append(keep_smallest("dv_one", value))
            else:
                lines.append(keep_smallest("dv_zero", f"(-{value})"))
        lines += check_reads(sequence, step)
        lines += [
            "let t_access_ns = t_access * 1e9",
            "let t_sae_ns = t_sae * 1e9",
            "let dv_one_mv = dv_one * 1e3",
            "let dv_zero_mv = dv_zero * 1e3",
            "print t_access_ns t_sae_ns dv_one_mv dv_zero_mv errors",
        ]
        return lines

    return deck("access: clock to data out, inputs at the setup limit", sequence, control, step=0.01e-9)


def wake():
    # a lone one and a lone zero: fifteen latches kick rblref the same way, which a checkerboard
    # would cancel
    first, second = 0x0010, 0x0010 ^ 0xFFFF
    sequence = Sequence()
    sequence.idle(2)
    release_falling = sequence.edge(1) + PERIOD / 2
    sequence.pd(release_falling, 0)
    sequence.idle(1)
    sequence.write(2, first)
    sequence.write(9, second)
    sequence.read(2, first)
    # pd launched at the falling edge of a read: q must hold that read
    read_cycle = len(sequence.cycles)
    sequence.read(9, second)
    sequence.pd(sequence.edge(read_cycle) + PERIOD / 2, 1)
    sequence.idle(4)
    sequence.check(len(sequence.cycles), second)
    release_setup = sequence.edge(len(sequence.cycles)) - 1.0e-9
    sequence.pd(release_setup, 0)
    sequence.idle(1)
    sequence.write(7, first)
    sequence.read(7, first)
    sequence.idle(2)
    step = 0.05e-9

    def control(sequence, step):
        lines = [
            "save v(ready) v(vdd) v(vbench) " + " ".join(f"v(captured{bit})" for bit in range(BITS)),
            f"tran {step * 1e9:.3f}n {sequence.end() * 1e9:.1f}n 0 0.5n",
            "linearize",
            "let half = v(vdd)[0] / 2",
        ]
        lines += crossing("t_falling", "v(ready)", release_falling, release_falling + 30e-9, step, "half")
        lines += crossing("t_setup", "v(ready)", release_setup, release_setup + 30e-9, step, "half")
        lines += ["let t_ready = t_falling", keep_largest("t_ready", "t_setup")]
        lines += check_reads(sequence, step)
        lines += [
            "let t_ready_ns = t_ready * 1e9",
            "let t_ready_falling_ns = t_falling * 1e9",
            "let t_ready_setup_ns = t_setup * 1e9",
            "print t_ready_ns t_ready_falling_ns t_ready_setup_ns errors",
        ]
        return lines

    return deck("wake: release at the falling edge and at the setup limit", sequence, control, step=step,
                extra=gear("sf", "31.48 ns"))


def read_power():
    # rows 5 and 10 differ in every address bit and hold inverse words, so
    # every address, decoder, bitline and Q line moves in every cycle
    rows = (5, 10)
    sequence = Sequence()
    wake_up(sequence)
    sequence.write(rows[0], CHECKER)
    sequence.write(rows[1], CHECKER ^ 0xFFFF)
    first = len(sequence.cycles)
    for index in range(14):
        sequence.read(rows[index % 2], CHECKER if index % 2 == 0 else CHECKER ^ 0xFFFF)
    sequence.idle(2)
    start, stop = sequence.edge(first + 4), sequence.edge(first + 14)

    def control(sequence, step):
        return [
            f"save i(vdd) i(vvwl) {HEADER_CURRENT} v(vbench) " + " ".join(f"v(captured{bit})" for bit in range(BITS)),
            f"tran {step * 1e9:.3f}n {sequence.end() * 1e9:.1f}n 0 0.2n",
            f"meas tran i_vdd avg i(vdd) from={start * 1e9:.2f}n to={stop * 1e9:.2f}n",
            f"meas tran i_vwl avg i(vvwl) from={start * 1e9:.2f}n to={stop * 1e9:.2f}n",
            f"meas tran i_vddp avg {HEADER_CURRENT} from={start * 1e9:.2f}n to={stop * 1e9:.2f}n",
            # vddp is fed from vdd through the header, so it is part of i_vdd
            "let i_vdd_ua = -i_vdd * 1e6",
            "let i_vddp_ua = abs(i_vddp) * 1e6",
            "let i_vwl_ua = -i_vwl * 1e6",
            "let i_total_ua = i_vdd_ua + i_vwl_ua",
            # a linearized plot no longer holds these scalars, so they are printed first
            "print i_total_ua i_vdd_ua i_vddp_ua i_vwl_ua",
            "linearize",
            *check_reads(sequence, step),
            "print errors",
        ]

    return deck("read_power: continuous reads at 100 MHz, every line switching", sequence, control, step=0.05e-9)


def standby():
    sequence = Sequence()
    # clock held, then running, with pd high from power-up
    sequence.idle(30)
    sequence.stop_clock(0, 8)
    running = (sequence.edge(19), sequence.edge(29))
    # clock stopped
    sequence.idle(10)
    sequence.stop_clock(30, 39)
    stopped = (sequence.edge(32), sequence.edge(39))
    sequence.pd(sequence.edge(40) + PERIOD / 2, 0)
    sequence.idle(2)
    # pd raised in the low phase of a write, while its wordline is high
    write_cycle = len(sequence.cycles)
    sequence.write(3, 0xFFFF)
    sequence.pd(sequence.edge(write_cycle) + PERIOD / 2 + 1e-9, 1)
    sequence.idle(20)
    after_write = (sequence.edge(write_cycle + 10), sequence.edge(write_cycle + 20))
    wordlines = " ".join(f"v(xdut.wwl{row})" for row in range(16))

    def control(sequence, step):
        def window(name, span):
            return [
                f"meas tran {name}_vdd avg i(vdd) from={span[0] * 1e9:.2f}n to={span[1] * 1e9:.2f}n",
                f"meas tran {name}_vwl avg i(vvwl) from={span[0] * 1e9:.2f}n to={span[1] * 1e9:.2f}n",
                f"let {name}_ua = -({name}_vdd + {name}_vwl) * 1e6",
            ]

        lines = [
            f"save i(vdd) i(vvwl) v(ready) {wordlines}",
            f"tran {step * 1e9:.3f}n {sequence.end() * 1e9:.1f}n 0 2n",
            *window("i_powerup", running),
            *window("i_stopped", stopped),
            *window("i_after_write", after_write),
            "let i_total_ua = i_powerup_ua",
            keep_largest("i_total_ua", "i_after_write_ua"),
            "let i_clock_stopped_ua = i_stopped_ua",
            "print i_total_ua i_clock_stopped_ua i_powerup_ua i_after_write_ua",
            "linearize",
            f"let ready_max_v = {largest('v(ready)', 0, sequence.edge(40), step)}",
            "let wwl_max_v = 0",
        ]
        for row in range(16):
            for span in ((running[0], stopped[1]), after_write):
                lines.append(keep_largest("wwl_max_v", largest(f"v(xdut.wwl{row})", *span, step)))
        lines.append("print ready_max_v wwl_max_v")
        return lines

    extra = gear("tt and 85 c", "421.4 ns") + ["", "* every shifter starts with its wordline high"]
    extra += [f".ic v(xdut.wwl{row})={{vwl}}" for row in range(16)]
    return deck("standby: power-down current with the clock running", sequence, control, step=0.5e-9, extra=extra)


def retention(includes=None):
    """The committed deck includes the macro's netlist, and model/retention.py passes the lines
    that include the blocks and models that signoff supplies."""
    sequence = Sequence()
    wake_up(sequence)
    sequence.write(4, 0xFFFF)
    sequence.write(5, 0x0000)

    # the clock stops for 100 ns after the write's low phase
    write_stop = len(sequence.cycles)
    sequence.idle(10)
    sequence.stop_clock(write_stop, write_stop + 9)

    # then runs until the first refresh, and stops for 10 us after its low phase
    while not refreshes(sequence):
        sequence.idle()
    hold_start = len(sequence.cycles)
    sequence.idle(1000)
    sequence.stop_clock(hold_start, hold_start + 999)
    sequence.read(4, 0xFFFF)
    sequence.read(5, 0x0000)
    sequence.idle(2)
    spans = [(sequence.edge(write_stop), sequence.edge(write_stop + 10)),
             (sequence.edge(hold_start), sequence.edge(hold_start + 1000))]
    wordlines = " ".join(f"v(xdut.wwl{row})" for row in range(16))
    bitlines = " ".join(f"v(xdut.wbl{bit})" for bit in range(BITS))

    def control(sequence, step):
        lines = [
            f"save v(vbench) {wordlines} {bitlines} " + " ".join(f"v(captured{bit})" for bit in range(BITS)),
            f"tran {step * 1e9:.3f}n {sequence.end() * 1e9:.1f}n 0 20n",
            "linearize",
            "let hold_max_v = 0",
        ]
        for node in [f"wwl{row}" for row in range(16)] + [f"wbl{bit}" for bit in range(BITS)]:
            for span in spans:
                lines.append(keep_largest("hold_max_v", largest(f"v(xdut.{node})", *span, step)))
        lines += [*check_reads(sequence, step), "print errors hold_max_v"]
        return lines

    title = "retention: stored high read after 10 us with the clock stopped"
    if includes is None:
        return deck(title, sequence, control, step=0.5e-9)
    lines = [title, *includes, "", *deck(title, sequence, control, step=0.5e-9).split("\n")[len(header(title)):]]
    return "\n".join(lines)


def main(directory):
    decks = {
        "pattern.sp": pattern(),
        "access.sp": access(),
        "wake.sp": wake(),
        "read_power.sp": read_power(),
        "standby.sp": standby(),
        "retention.sp": retention(),
    }
    for name, text in decks.items():
        with open(os.path.join(directory, name), "w") as handle:
            handle.write(text)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "benches")
