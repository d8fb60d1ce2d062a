# ----------------------------------------------------------------------------
# dummy_rows.py    A device group with dummy rows
# ----------------------------------------------------------------------------

from severn import params
from severn.schematic import matched_pair


def generate(name, spec: params.WithDummyRows):
    """The group's own devices only. Every gate and strip of a dummy row is
    on the rail, so LVS drops those devices as shorted."""
    return matched_pair.generate(name, spec.group)
