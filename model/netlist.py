import re


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def subcircuit(text, name):
    """Body lines of one subcircuit, without its .subckt and .ends lines."""
    body = None
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            body = []
            continue
        if body is not None:
            if words[0].lower() == ".ends":
                return body
            if not line.lstrip().startswith("*"):
                body.append(line)
    raise ValueError(f"no subcircuit {name} in the netlist")


def nodes(line):
    """Instance name, nodes and model of one element line."""
    words = line.split()
    kind = words[0][0].lower()
    if kind == "x":
        positional = [word for word in words[1:] if "=" not in word]
        return words[0], positional[:-1], positional[-1]
    if kind in "crl":
        return words[0], words[1:3], None
    raise ValueError(f"unexpected element {words[0]}")


def storage_node(row, column):
    return f"xr{row}c{column}_sn"


def cell_elements(body, row, column):
    """The elements of one extracted bit cell with every capacitance on its storage node.

    Returns the lines renamed to the cell's roles (xwrite, xstore, xread, xcap) and the
    outside nets that they reach.
    """
    sn = storage_node(row, column)
    mid = f"xr{row}c{column}_mid"
    own = {sn, mid}
    kept = []
    roles = {}
    for line in body:
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        name, pins, model = nodes(line)
        if not own & set(pins):
            continue
        words = line.split()
        if model == "sg13_hv_nmos" and sn in pins:
            role = "xwrite"
        elif model == "sg13_lv_nmos" and pins[1] == sn:
            role = "xstore"
        elif model == "sg13_lv_nmos" and pins[0] == mid:
            role = "xread"
        elif model == "cap_cmim":
            role = "xcap"
        elif model is None:
            role = "c" + name.lower()
        else:
            raise ValueError(f"unexpected device {name} ({model}) on {sn}")
        if role in roles:
            raise ValueError(f"two devices take the role {role} in cell {row},{column}")
        roles[role] = name
        kept.append(" ".join([role] + words[1:]))
    for role in ("xwrite", "xstore", "xread", "xcap"):
        if role not in roles:
            raise ValueError(f"cell {row},{column} has no {role} in the extracted netlist")
    outside = sorted({pin for line in kept for pin in nodes(line)[1]} - own)
    return kept, outside


def device_size(body, instance):
    """Width and length in um of one instance of a schematic subcircuit."""
    for line in body:
        words = line.split()
        if words and words[0].lower() == instance.lower():
            values = dict(word.lower().split("=", 1) for word in words if "=" in word)
            return scaled(values["w"]) * 1e6, scaled(values["l"]) * 1e6
    raise ValueError(f"no instance {instance}")


def scaled(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-z]*)", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    suffix = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * suffix[match.group(2)]
