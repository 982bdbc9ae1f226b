import re
import subprocess

LINE = re.compile(r"^(\w+) (\w+)(?: temp=(-?[\d.]+))?: (.*)$")


def run(root, config, bench, corner, schematic=True, extra=()):
    """Figures that `signoff sim` prints, by temperature."""
    command = ["signoff", "sim", str(config), bench, "--corner", corner, *extra]
    if schematic:
        command.append("--schematic")
    done = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=900)
    if done.returncode != 0:
        raise AssertionError(f"{' '.join(command)} failed:\n{done.stdout}\n{done.stderr}")
    figures = {}
    for line in done.stdout.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) != bench or match.group(2) != corner:
            continue
        temp = float(match.group(3)) if match.group(3) else None
        # a long line ends in "and N more", and the figures left out are not read
        listed = re.sub(r" and \d+ more$", "", match.group(4))
        figures[temp] = {key: float(value) for key, value in (pair.split("=", 1) for pair in listed.split(", "))}
    if not figures:
        raise AssertionError(f"{' '.join(command)} printed no figures:\n{done.stdout}")
    return figures
