# ----------------------------------------------------------------------------
# netlist_text.py    Reads the Hdl21 netlists, for the tests
# ----------------------------------------------------------------------------

import re


def instances(text):
    """(name, nets, model, parameters) of every x line with its + lines."""
    found = []
    for block in re.split(r"\n(?=x)", text):
        if not block.startswith("x"):
            continue
        lines = block.split("\n")
        name = lines[0].strip()
        nets = lines[1].lstrip("+ ").split()
        model = lines[2].lstrip("+ ").strip()
        found.append((name, nets, model, lines[3]))
    return found


def ports(text):
    match = re.search(r"\.SUBCKT (\S+)\n\+ ([^\n]*)", text)
    return match.group(1), match.group(2).split()


def devices(text):
    """Nets, total width and fingers of every instance, by name."""
    found = {}
    for name, nets, _, size in instances(text):
        values = dict(re.findall(r"(\w+)='([^']*)'", size))
        found[name] = (nets, float(values["w"]), int(values["nf"]))
    return found
