# ----------------------------------------------------------------------------
# raw.py    Reader of ngspice binary raw files
# ----------------------------------------------------------------------------

import re
import struct
from pathlib import Path


class Garbled(ValueError):
    pass


def read(path):
    """Real vectors of an ngspice binary raw file, by lowercase node name:
    v(node) is stored as node, currents keep their own names."""
    path = Path(path)
    if not path.is_file():
        raise Garbled(f"no raw file at {path}")
    data = path.read_bytes()
    head, found, body = data.partition(b"Binary:\n")
    if not found:
        raise Garbled(f"{path} is not a binary raw file")

    fields, names = {}, []
    lines = head.decode(errors="replace").splitlines()
    for index, line in enumerate(lines):
        if line.startswith("Variables:"):
            names = [entry.split()[1].lower() for entry in lines[index + 1:]
                     if len(entry.split()) >= 2]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        variables, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise Garbled(f"{path} has no variable or point count") from None
    if "complex" in fields.get("Flags", "") or len(names) != variables:
        raise Garbled(f"{path}: expected {variables} real vectors, read {len(names)}")
    if points < 1 or len(body) < 8 * variables * points:
        raise Garbled(f"{path} holds fewer than {points} points")

    values = struct.unpack(f"<{variables * points}d", body[:8 * variables * points])
    vectors = {}
    for column, name in enumerate(names):
        node = re.fullmatch(r"v\((.*)\)", name)
        vectors[node.group(1) if node else name] = values[column::variables]
    return vectors
