import re
import subprocess

LINE = re.compile(r"^(\w+) (\w+)(?: temp=(-?[\d.]+))?: (.*)$")


def sim(root, config, bench, corner, schematic=True, extra=()):
    """One run of `signoff sim`, passed or not."""
    command = ["signoff", "sim", str(config), bench, "--corner", corner, *extra]
    if schematic:
        command.append("--schematic")
    return subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=900)


def figures(done, bench, corner="tt"):
    """Figures that a passed run of `signoff sim` printed, by temperature."""
    if done.returncode != 0:
        raise AssertionError(f"{' '.join(done.args)} failed:\n{done.stdout}\n{done.stderr}")
    found = {}
    for line in done.stdout.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) != bench or match.group(2) != corner:
            continue
        temp = float(match.group(3)) if match.group(3) else None
        # a long line ends in "and N more", and the figures left out are not read
        listed = re.sub(r" and \d+ more$", "", match.group(4))
        # a measure that a search repeats prints a range (top=0..3.3), which is left out
        pairs = (pair.split("=", 1) for pair in listed.split(", "))
        found[temp] = {key: float(value) for key, value in pairs if ".." not in value}
    if not found:
        raise AssertionError(f"{' '.join(done.args)} printed no figures:\n{done.stdout}")
    return found


def run(root, config, bench, corner, schematic=True, extra=()):
    """Figures that `signoff sim` prints, by temperature."""
    return figures(sim(root, config, bench, corner, schematic, extra), bench, corner)
