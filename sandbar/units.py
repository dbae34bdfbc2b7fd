import re

from sandbar.waveform import MeasureError

SWITCHED_CELLS = {"sb_sru": 1, "sb_sru4": 4}  # cell: its rhigh resistors, and as many phi switches


def for_noise(text, duty_cycle):
    """The switched cells of a netlist as R_u/D behind closed switches: every rhigh and phi switch length over D."""
    if not 0 < duty_cycle < 1:
        raise MeasureError(f"duty cycle {duty_cycle} is not between 0 and 1")
    cells = []
    for cell, count in SWITCHED_CELLS.items():
        match = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends\b", text)
        if not match:
            raise MeasureError(f"the netlist has no {cell}")
        lines, resistors, switches = [], 0, 0
        for line in match[0].splitlines():
            words = line.lower().split()
            resistor = "rhigh" in words
            switch = "sg13_lv_nmos" in words and "phi" in words
            if resistor or switch:
                line, scaled = re.subn(r"\bl=(\S+)", lambda m: f"l={{{m[1]}/{duty_cycle:.6f}}}", line)
                resistors += scaled if resistor else 0
                switches += scaled if switch else 0
            lines.append(line)
        if resistors != count or switches != count:
            raise MeasureError(f"{cell} has {resistors} rhigh and {switches} phi switches to scale, not {count} of each")
        cells.append("\n".join(lines))
    return "\n".join(cells)
