from .cell import Capacitor


def _um(nm):
    return f"{nm / 1000:g}"


def subckt(cell, source=None):
    lines = []
    if source:
        lines.append(f"* {cell.name}, written by rinprim from {source}")
    lines += [f"* {note}" for note in cell.notes]
    lines.append(f".subckt {cell.name} {' '.join(cell.port_names())}")
    # FINGERS
    # Each kit device is written as single fingers with m, the form that Magic
    # extracts. With nf the kit shifts a corner's threshold by the whole width,
    # and ngspice finds no model bin where w / nf rounds below the bin's edge
    # (w = 2.1 um, nf = 5). mult must equal m, or the kit gives the m copies
    # the mismatch of one finger.
    for device in cell.devices:
        nets = " ".join(device.nets)
        if isinstance(device, Capacitor):
            lines.append(f"X{device.name} {nets} {device.model} w={_um(device.w)} l={_um(device.l)}")
            continue
        size = f"w={_um(device.w)} l={_um(device.l)} nf=1 mult={device.nf} m={device.nf}"
        lines.append(f"X{device.name} {nets} {device.model} {size}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
