# ==============================================================================
# operating_area.py   the kit's device-limit warnings in ngspice logs
# ==============================================================================

import dataclasses
import re

# The kit's PSP models print one line for each limit passed, at every evaluation:
#   OSDI(debug) n.xqvco.x2.nsg13_lv_nmos: PSP103VA: Vgd=-1.65 has exceeded Vgd_max=1.6
# The value is in the model's own polarity, so a PMOS prints its voltages negated.
PREFIX = "OSDI(debug)"
WARNING = re.compile(r"OSDI\(debug\) (?P<instance>\S+): (?P<module>\w+): "
                     r"(?P<quantity>V[gdsb]{2})=(?P<value>\S+) has exceeded "
                     r"(?P<limit_name>V[gdsb]{2})_max=(?P<limit>\S+)")

# The operating point's Newton and gmin-stepping iterations pass through voltages that
# the circuit never holds (8.9 V across a monitor device at fast), so only warnings
# after the transient's initial solution count. The first time step evaluates that
# solution again, so a device past a limit at DC still warns there.
START = "Initial Transient Solution"

# ngspice writes its notes to stderr as they come, while stdout reaches the log in
# 4 kB blocks, so a note can land inside a warning line. The cut line is joined again
# when the note's head and the line's remainder a few lines on make a whole warning.
INTERJECTIONS = ("Note:", "Warning:")
REJOIN_LINES = 20


@dataclasses.dataclass(frozen=True)
class LimitWarning:
    device:   str
    quantity: str
    value:    float
    limit:    float


def device_name(instance):
    """The instance that the netlist placed, without the kit wrapper's own device.

    ngspice names the wrapper's device n.<path>.<inner>, so n.xqvco.x2.nsg13_lv_nmos
    is the netlist's xqvco.x2.
    """
    parts = instance.lower().split(".")
    if len(parts) >= 3 and parts[0] == "n":
        return ".".join(parts[1:-1])
    return instance.lower()


def _number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"unparsed number {text!r} in {line!r}") from None
    if value != value or abs(value) == float("inf"):
        raise ValueError(f"{text!r} is not a finite number in {line!r}")
    return value


def _whole(line):
    return WARNING.fullmatch(line.strip()) is not None


def rejoin(lines):
    """The log's lines with every note that cut a warning line moved out of it."""
    lines = list(lines)
    for index, line in enumerate(lines):
        if _whole(line):
            continue
        cuts = [line.find(head) for head in INTERJECTIONS if line.find(head) > 0]
        if not cuts:
            continue
        head = line[:min(cuts)]
        for later in range(index + 1, min(index + 1 + REJOIN_LINES, len(lines))):
            if _whole(head + lines[later]):
                lines[index] = line[min(cuts):]
                lines[later] = head + lines[later]
                break
    return lines


def parse(log_text):
    """Every device-limit warning of a transient's log, in order, the marker's included.

    A log with no transient, or a line that starts like a warning but does not read as
    one, raises ValueError.
    """
    lines = rejoin(log_text.splitlines())
    starts = [index for index, line in enumerate(lines) if START in line]
    if len(starts) != 1:
        raise ValueError(f"the log holds {len(starts)} transient starts "
                         f"({START!r}), not exactly one")
    found = []
    for line in lines[starts[0] + 1:]:
        stripped = line.strip()
        if PREFIX not in stripped and "has exceeded" not in stripped:
            continue
        match = WARNING.fullmatch(stripped)
        if not match:
            raise ValueError(f"unparsed device-limit line {stripped!r}")
        quantity = match["quantity"]
        if match["limit_name"].lower() != quantity.lower():
            raise ValueError(f"{quantity} compared with {match['limit_name']}_max "
                             f"in {stripped!r}")
        value = _number(match["value"], stripped)
        limit = _number(match["limit"], stripped)
        # %g keeps six digits, so 1.600004 prints as 1.6
        if not abs(value) >= limit > 0:
            raise ValueError(f"{quantity}={value:g} does not pass its limit {limit:g} "
                             f"in {stripped!r}")
        found.append(LimitWarning(device_name(match["instance"]), quantity, value, limit))
    return found


def warnings(log_text, marker):
    """The warnings of a transient with the check on, the marker's left out.

    marker names a device placed to pass a limit throughout the run. It proves that the
    check was on, so a log in which it never warns raises ValueError.
    """
    marker = marker.lower()
    found = parse(log_text)
    if not any(item.device == marker for item in found):
        raise ValueError(f"the marker {marker} never warned, so the kit's check was off")
    return [item for item in found if item.device != marker]


def worst(found):
    """Largest |value| of each device and quantity, as {(device, quantity): value}."""
    table = {}
    for item in found:
        key = (item.device, item.quantity)
        if key not in table or abs(item.value) > abs(table[key]):
            table[key] = item.value
    return table


def summary(found):
    """One line naming every device that warned with its worst values, or 'none'."""
    if not found:
        return "none"
    table = worst(found)
    parts = []
    for device in sorted({device for device, _ in table}):
        values = ", ".join(f"{quantity} {table[device, quantity]:+.3f}"
                           for quantity in sorted(q for d, q in table if d == device))
        parts.append(f"{device} ({values})")
    return "; ".join(parts)
