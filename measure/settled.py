from . import MeasureError
from .wrdata import NUMBER

SETTLING = 0.5e-6
RUNNING_VREF = (0.45, 0.75)
FIELDS = 8


def points(text, tag):
    """Each 'tag LABEL start before end change_nv ibias released holdb supply' line, by label.

    change_nv is |end - before| in nV, worked out in ngspice, because the echoed voltages
    carry six digits only.

    A point whose transient was aborted echoes empty or non-numeric fields, and is kept as None
    so that it is taken again from a power-up.
    """
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) < 2 or not NUMBER.fullmatch(words[1]):
            raise MeasureError(f"'{line.strip()}' has no label")
        label = float(words[1])
        if label in found:
            raise MeasureError(f"{tag} {label:g} echoed twice")
        values = words[2:]
        if len(values) == FIELDS and all(NUMBER.fullmatch(value) for value in values):
            found[label] = [float(value) for value in values]
        else:
            found[label] = None
    return found


def running(values, supply):
    """True when a point ends in the running state, settled, with the starter released.

    Newton's own VREF (the first field) is kept for the record only, because a point that
    starts elsewhere and reaches the running state within the run is as good as a power-up.
    """
    if values is None:
        return False
    _, _, end, change_nv, _, released, holdb, _ = values
    return (change_nv * 1e-9 < SETTLING and RUNNING_VREF[0] < end < RUNNING_VREF[1]
            and released > supply / 2 and holdb > supply / 2)


def split(found, supplies):
    """VREF, IBIAS and supply current of the labels whose point runs, and the labels to power up.

    supplies gives each label's supply, in the order the labels are wanted.
    """
    settled, again = {}, []
    for label, supply in supplies.items():
        values = found.get(label)
        if running(values, supply):
            settled[label] = (values[2], values[4], values[7])
        else:
            again.append(label)
    unknown = sorted(set(found) - set(supplies))
    if unknown:
        raise MeasureError(f"unexpected points {unknown}")
    return settled, again
