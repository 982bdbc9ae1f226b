def _um(nm):
    return f"{nm / 1000:g}"


def subckt(cell, source=None):
    lines = []
    if source:
        lines.append(f"* {cell.name}, written by rinprim from {source}")
    lines.append(f".subckt {cell.name} {' '.join(cell.port_names())}")
    for device in cell.devices:
        nets = " ".join(device.nets)
        lines.append(f"X{device.name} {nets} {device.model} w={_um(device.w)} l={_um(device.l)} nf={device.nf}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
