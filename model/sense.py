import numpy as np

from . import netlist, spice

PAIRS = 200


def ports(text, name):
    """Port names of one subcircuit, in order."""
    for line in netlist.logical_lines(text):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word for word in words[2:] if "=" not in word]
    raise ValueError(f"no subcircuit {name} in the netlist")


def transistors(body, model):
    """Drain, gate, source, bulk, model and parameters of each instance of one device model."""
    found = []
    for line in body:
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) == 5 and positional[-1].lower() == model:
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            found.append((words[0], *[node.lower() for node in positional[:4]], positional[-1], params))
    return found


def bit_node(body, ports):
    """The latch node behind rbl: the far side of the pmos that isolates it."""
    rbl = ports[0].lower()
    for _, drain, _, source, _, _, _ in transistors(body, "sg13_lv_pmos"):
        if rbl in (drain, source) and drain != source:
            return source if drain == rbl else drain
    raise ValueError("bagel_sa has no pmos on its first port, rbl")


def merged(name, fingers, drain, gate, source):
    """One device line for parallel fingers: widths and junctions summed at the common length."""
    lengths = {netlist.scaled(params["l"]) for *_, params in fingers}
    if len(lengths) != 1:
        raise ValueError(f"the fingers of {name} differ in length")
    bulk, model, params = fingers[0][4], fingers[0][5], dict(fingers[0][6])
    for key in ("w", "ad", "as", "pd", "ps"):
        if all(key in finger[6] for finger in fingers):
            params[key] = f"{sum(netlist.scaled(finger[6][key]) for finger in fingers):.6g}"
    params["l"] = f"{lengths.pop():.6g}"
    return [name, drain, gate, source, bulk, model, *[f"{key}={value}" for key, value in params.items()]]


def pair_lines(body, ports=None):
    """The two latch pull-down devices of bagel_sa as xpull_bit and xpull_ref.

    The schematic names them; an extraction renames its devices and splits them into fingers, so
    there the pair is the two nmos groups whose drains are the latch nodes, whose gates cross and
    whose sources share the tail, with the fingers of each side merged."""
    devices = {}
    for line in body:
        words = line.split()
        if words and words[0].lower() in ("xpull_bit", "xpull_ref"):
            devices[words[0].lower()] = words
    if len(devices) == 2:
        return devices
    if devices or ports is None:
        raise ValueError("bagel_sa has no xpull_bit and xpull_ref pair")

    groups = {}
    for device in transistors(body, "sg13_lv_nmos"):
        _, drain, gate, source, *_ = device
        if drain != source:
            groups.setdefault((frozenset((drain, source)), gate), []).append(device)
    bit = bit_node(body, ports)
    sides = {}
    for (ends, gate), fingers in groups.items():
        if bit in ends and gate != bit:
            tail = next(iter(ends - {bit}))
            mirror = groups.get((frozenset((gate, tail)), bit))
            if mirror:
                sides[tail] = (gate, fingers, mirror)
    if len(sides) != 1:
        raise ValueError(f"bagel_sa has {len(sides)} cross-coupled nmos pairs on {bit}, not one")
    tail, (ref, bit_fingers, ref_fingers) = next(iter(sides.items()))
    return {"xpull_bit": merged("xpull_bit", bit_fingers, bit, ref, tail),
            "xpull_ref": merged("xpull_ref", ref_fingers, ref, bit, tail)}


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
    devices = pair_lines(netlist.subcircuit(netlist_text, "bagel_sa"), ports(netlist_text, "bagel_sa"))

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
