import numpy as np

from . import netlist, spice

PAIRS = 200


def pair_lines(body):
    """The two latch pull-down devices of bagel_sa, as written in its netlist."""
    devices = {}
    for line in body:
        words = line.split()
        if words and words[0].lower() in ("xpull_bit", "xpull_ref"):
            devices[words[0].lower()] = words
    if len(devices) != 2:
        raise ValueError("bagel_sa has no xpull_bit and xpull_ref pair")
    return devices


def diode(words, name, node):
    """One pair device as a diode from node to ground with its own size and junctions."""
    model = next(index for index, word in enumerate(words) if index > 0 and "=" not in word
                 and index + 1 < len(words) and "=" in words[index + 1])
    return " ".join([name, node, node, "0", "0", *words[model:]])


def offset_deck(header, devices, vdd, pairs):
    lines = ["sense pair offset, diode-connected at the nominal current", header,
             f"vbias bias 0 {vdd / 2}", diode(devices["xpull_bit"], "xnominal", "bias")]
    if pairs:
        for index in range(pairs):
            for side in ("bit", "ref"):
                node = f"{side}{index}"
                lines += [f"i{node} 0 {node} {{i_bias}}", diode(devices[f"xpull_{side}"], f"x{node}", node)]
    else:
        lines += ["iref 0 ref {i_bias}", diode(devices["xpull_ref"], "xref", "ref")]
    lines += [".control", "set num_threads=1", "op"]
    if pairs:
        lines += [f"let offset_{index} = v(bit{index}) - v(ref{index})" for index in range(pairs)]
        lines += [f"print offset_{index}" for index in range(pairs)]
    else:
        lines += ["let i_nominal = -i(vbias)", "let v_ref = v(ref)", "print i_nominal v_ref"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def characterise(header, netlist_text, vdd, folder):
    """Systematic offset and mismatch sigma of the latch pair at the current that the
    bit-side device draws with half the supply on its gate and drain."""
    devices = pair_lines(netlist.subcircuit(netlist_text, "bagel_sa"))

    found = spice.run("pair_current", offset_deck(header, devices, vdd, 0).replace("{i_bias}", "0"), folder)
    # the first pass gives the current, the second the ref-side gate voltage at that current
    i_nominal = spice.need(found, "i_nominal")
    deck = offset_deck(header, devices, vdd, 0).replace("{i_bias}", f"{i_nominal:.6e}")
    found = spice.run("pair_nominal", deck, folder)
    v_ref = spice.need(found, "v_ref")
    # the latch balances when rbl - rblref equals the ref side's gate voltage less the bit side's
    v_offset = v_ref - vdd / 2

    deck = offset_deck(spice.with_mismatch(header), devices, vdd, PAIRS).replace("{i_bias}", f"{i_nominal:.6e}")
    found = spice.run("pair_mismatch", deck, folder)
    offsets = np.array([spice.need(found, f"offset_{index}") for index in range(PAIRS)])
    if np.std(offsets) == 0:
        raise spice.SimulationError("every mismatch pair gave the same offset, so no mismatch acted")
    return dict(i_bias=i_nominal, v_offset=v_offset, sigma_offset=float(np.std(offsets, ddof=1)),
                offsets=offsets)
