import re

import numpy as np

from . import netlist, spice
from .waveform import read_wrdata

TEMPERATURES = (0, 25, 55, 85)
COPIES = 200
# gate volts per volt of read bitline error in the trip level search
LOOP_GAIN = 100


def hold_level(net, vdd):
    """Level of a net around a held cell: read bitlines precharged, everything else low."""
    return vdd if net.startswith("rbl") or net == "vdd" else 0.0


def row_of(net):
    match = re.fullmatch(r"xr(\d+)c\d+_sn", net)
    return int(match.group(1)) if match else None


def sources(outside, vdd, sn, skip=()):
    """Bench sources on the nets around the cell. The other bits of the word move with the
    storage node, because the transistor hold writes and decays a whole word of ones, which
    takes their coupling out of C_sn."""
    lines = []
    for net in outside:
        if net in skip:
            continue
        if row_of(net) is not None and row_of(net) == row_of(sn):
            lines.append(f"vword_{net} {net} {sn} 0")
        else:
            lines.append(f"vhold_{net} {net} 0 {hold_level(net, vdd)}")
    return lines


def lines_of(row, column):
    return dict(sn=netlist.storage_node(row, column), wwl=f"wwl{row}", wbl=f"wbl{column}")


def pinned(elements, sn):
    """The cell with ammeters between the storage node and the write device and storage gate."""
    lines = []
    for line in elements:
        words = line.split()
        if words[0] == "xwrite":
            words = [("sn_write" if word == sn else word) for word in words]
        elif words[0] == "xstore":
            words[2] = "sn_gate"
        lines.append(" ".join(words))
    return lines + [f"vwrite_pin {sn} sn_write 0", f"vgate_pin {sn} sn_gate 0"]


def leakage_deck(header, elements, outside, row, column, vdd, temperatures, c_levels):
    nets = lines_of(row, column)
    lines = [
        "storage node leakage and capacitance of one extracted cell",
        header,
        *pinned(elements, nets["sn"]),
        *sources(outside, vdd, nets["sn"]),
        f"vsn {nets['sn']} 0 dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save i(vsn) i(vwrite_pin) i(vgate_pin) @n.xwrite.nsg13_hv_nmos[ijs] @n.xwrite.nsg13_hv_nmos[ijd]",
    ]
    step = round(vdd / 60, 4)
    for temperature in temperatures:
        lines += [
            f"option temp={temperature}",
            f"dc vsn 0 {vdd + step / 2:.4f} {step}",
            "let i_total = -i(vsn)",
            "let i_gate = i(vgate_pin)",
            "let i_write = i(vwrite_pin)",
            # only the junction on the storage node's side is biased, whichever way psp orders the pins
            "let junction_s = @n.xwrite.nsg13_hv_nmos[ijs]",
            "let junction_d = @n.xwrite.nsg13_hv_nmos[ijd]",
            "let larger_s = abs(junction_s) gt abs(junction_d)",
            "let i_junction = -(larger_s * junction_s + (1 - larger_s) * junction_d)",
            "let i_channel = i_write - i_junction",
            f"wrdata leak_{temperature}.txt i_total i_gate i_channel i_junction",
        ]
    lines.append(f"option temp={temperatures[-1]}")
    for index, level in enumerate(c_levels):
        lines += [
            f"alter vsn dc = {level:.4f}",
            "ac lin 1 1e6 1e6",
            f"let c_sn_{index} = abs(imag(i(vsn))) / (2 * pi * 1e6)",
            f"print c_sn_{index}",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def noise_deck(header, elements, outside, row, column, vdd, vwl):
    """.noise in the write state: the storage node sampled through the open write device.
    ngspice has no periodic noise analysis, so this is the estimate of the noise frozen when
    WWL falls."""
    nets = lines_of(row, column)
    return "\n".join([
        "storage node noise with the write device on",
        spice.without_klu(header),
        *elements,
        *sources(outside, vdd, nets["sn"], skip=(nets["wwl"], nets["wbl"])),
        f"vwwl {nets['wwl']} 0 {vwl}",
        f"vwbl wbl_in 0 dc {vdd} ac 1",
        f"rwbl wbl_in {nets['wbl']} 50",
        ".control",
        "set num_threads=1",
        f"noise v({nets['sn']}) vwbl dec 20 1e3 1e13",
        "setplot noise2",
        "let sigma_ktc = onoise_total",
        "print sigma_ktc",
        ".endc",
        ".end",
        "",
    ])


def characterise(header, netlist_text, row, column, vdd, vwl, temperature, folder):
    """I_leak(V, T), C_sn(V) and the kT/C noise of one extracted cell."""
    body = netlist.subcircuit(netlist_text, "bagel_array")
    elements, outside = netlist.cell_elements(body, row, column)
    temperatures = sorted(set(TEMPERATURES) | {round(temperature, 3)})
    temperatures.remove(round(temperature, 3))
    temperatures.append(round(temperature, 3))

    c_levels = np.linspace(0.1, 1.0, 7) * vdd
    found = spice.run("cell_leak", leakage_deck(header, elements, outside, row, column, vdd, temperatures, c_levels),
                      folder)
    c_sn = np.array([spice.need(found, f"c_sn_{index}") for index in range(len(c_levels))])
    leakage = {}
    for temperature_point in temperatures:
        table = read_wrdata(folder / f"leak_{temperature_point}.txt", ["i_total", "i_gate", "i_channel", "i_junction"],
                           scale="v-sweep")
        leakage[temperature_point] = table

    noise = spice.run("cell_noise", noise_deck(header, elements, outside, row, column, vdd, vwl), folder)
    sigma_ktc = spice.need(noise, "sigma_ktc")
    return dict(c_levels=c_levels, c_sn=c_sn, leakage=leakage,
                sigma_ktc=sigma_ktc, temperature=temperatures[-1])


def read_path(elements, row, column, index):
    """The storage and read devices of one cell as copy `index`, with its storage gate and read
    bitline on nodes of their own and its read wordline on the bench's rwl."""
    sn, mid = netlist.storage_node(row, column), f"xr{row}c{column}_mid"
    names = {sn: f"gate{index}", mid: f"mid{index}", f"rbl{column}": f"bitline{index}", f"rwl{row}": "rwl",
             "vss": "0"}
    lines = []
    for line in elements:
        name, pins, _ = netlist.nodes(line)
        if name not in ("xstore", "xread"):
            continue
        if any(pin not in names for pin in pins):
            raise ValueError(f"{name} of cell {row},{column} reaches a net outside its read path")
        words = line.split()
        words[0] = f"{name}{index}"
        words[1:1 + len(pins)] = [names[pin] for pin in pins]
        lines.append(" ".join(words))
    return lines


def trip_deck(header, elements, row, column, vdd, v_trip, v_bitline, current, copies):
    """With no current given, the read current of one cell at the trip level. With a current,
    each copy's storage gate is servoed until the copy draws it at the same bitline level."""
    lines = ["cell trip level under mismatch", header, f"vrwl rwl 0 {vdd}", f"vtrip trip 0 {v_trip:.6f}",
             f"vbitline bitline 0 {v_bitline:.6f}"]
    if current is None:
        lines += [*read_path(elements, row, column, 0), "vgate0 gate0 trip 0", f"vsense0 bitline0 0 {v_bitline:.6f}"]
    else:
        for index in range(copies):
            lines += [*read_path(elements, row, column, index), f"isource{index} 0 bitline{index} {current:.6e}",
                      f"eservo{index} gate{index} trip bitline{index} bitline {LOOP_GAIN}",
                      f".nodeset v(gate{index})={v_trip:.6f} v(bitline{index})={v_bitline:.6f}"]
    lines += [".control", "set num_threads=1", "op"]
    if current is None:
        lines += ["let i_read = -i(vsense0)", "print i_read"]
    else:
        lines += [f"let shift_{index} = v(gate{index}) - v(trip)" for index in range(copies)]
        lines += [f"print shift_{index}" for index in range(copies)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def trip_spread(header, netlist_text, row, column, vdd, v_trip, v_bitline, folder, copies=COPIES):
    """Spread of the storage level at which the cell draws its nominal read current at the
    trip, from the storage and read devices' mismatch. The bitline is held where rblref is
    when the latch starts, where a cell at the trip level has its own bitline."""
    body = netlist.subcircuit(netlist_text, "bagel_array")
    elements, _ = netlist.cell_elements(body, row, column)
    found = spice.run("cell_read", trip_deck(header, elements, row, column, vdd, v_trip, v_bitline, None, 1), folder)
    current = spice.need(found, "i_read")
    if current <= 0:
        raise spice.SimulationError("the cell draws no read current at the trip level")
    deck = trip_deck(spice.with_mismatch(header), elements, row, column, vdd, v_trip, v_bitline, current, copies)
    found = spice.run("cell_mismatch", deck, folder)
    shifts = np.array([spice.need(found, f"shift_{index}") for index in range(copies)])
    if np.std(shifts) == 0:
        raise spice.SimulationError("every mismatch copy gave the same trip level, so no mismatch acted")
    return dict(i_read=current, shifts=shifts, sigma_cell=float(np.std(shifts, ddof=1)))
