# ----------------------------------------------------------------------------
# junction.py    Hand count of device junction and overlap capacitance
# ----------------------------------------------------------------------------

import ast
import re

from severn.checks import margins

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# Zero-bias junction and overlap coefficients of nfet_01v8 and pfet_01v8 in
# the kit's tt models (cjs, cjsws, cjswgs, cgdo), in fF per um^2 and per um.
# Reverse bias lowers the junction part, so an estimate reads somewhat slow.
COEFFICIENTS = {"n": {"area": 1.35, "side": 0.0367, "gate_edge": 0.238, "overlap": 0.245},
                "p": {"area": 0.741, "side": 0.0989, "gate_edge": 0.239, "overlap": 0.0525}}


class Unreadable(ValueError):
    pass


def number(word):
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[fpnumkg])?s?", word.lower())
    if not match:
        raise Unreadable(f"not a number: {word!r}")
    try:
        return float(match.group(1)) * SCALE.get(match.group(2), 1.0)
    except ValueError:
        raise Unreadable(f"not a number: {word!r}") from None


def expression(text, names):
    """Value of a netlister's size expression such as int((nf+1)/2) * w/nf * 0.29."""
    operators = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
                 ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b}

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.Name) and node.id.lower() in names:
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in operators:
            return operators[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id == "int"
                and len(node.args) == 1):
            return int(value(node.args[0]))
        raise Unreadable(f"cannot evaluate {text!r}")

    try:
        return value(ast.parse(text, mode="eval").body)
    except (SyntaxError, ZeroDivisionError):
        raise Unreadable(f"cannot evaluate {text!r}") from None


def parameters(line):
    """Numeric device parameters, with the quoted expressions that can be
    evaluated from them; the rest are left out."""
    found = dict((key.lower(), value.strip("'{}")) for key, value in
                 re.findall(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|\S+)", line))
    values = {}
    for key, text in found.items():
        try:
            values[key] = number(text)
        except Unreadable:
            pass
    for key, text in found.items():
        if key not in values:
            try:
                values[key] = expression(text, values)
            except Unreadable:
                pass
    return values


def terminal_ff(card, net):
    """Junction and overlap in fF of a device card's drain and source on net,
    at zero bias; 0 for a card that is no device."""
    device = margins.devices([card])
    if not device:
        return 0.0
    drain, source, polarity = device[0].drain.lower(), device[0].source.lower(), device[0].polarity
    size = parameters(card)
    k = COEFFICIENTS[polarity]
    total = 0.0
    for terminal, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
        if terminal != net.lower():
            continue
        if not {"w", area, perimeter} <= size.keys():
            raise Unreadable(f"no w, {area} or {perimeter} on {card!r}")
        w = size["w"]
        total += size[area] * k["area"] + (size[perimeter] - w) * k["side"] + w * (k["gate_edge"] + k["overlap"])
    return total
