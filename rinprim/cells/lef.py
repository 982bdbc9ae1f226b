import os
import subprocess
import tempfile
from pathlib import Path

from . import tech

MARK = "@rinprim-lef"
TIMEOUT = 60  # s, Magic start-up and slack
TIMEOUT_PER_CELL = 10  # s

# Magic reports GDS read errors on stderr and carries on, so a truncated file
# still gets a LEF. Every cell therefore opens its own section of stderr, and
# an Error line inside that section fails the cell.
SCRIPT = """\
proc lef_cell {{cell gds lef}} {{
    gds read $gds
    if {{[cellname list exists $cell] == 0}} {{
        error "$gds holds no cell $cell"
    }}
    load $cell
    select top cell
    lef write $lef -hide
}}

proc job {{cell gds lef}} {{
    puts stderr "{mark} begin $cell"
    if {{[catch {{lef_cell $cell $gds $lef}} message]}} {{
        puts stderr "{mark} failed: $message"
    }}
}}

{jobs}
puts stderr "{mark} done"
quit -noprompt
"""


class LefError(Exception):
    def __init__(self, message, cells=()):
        super().__init__(message)
        self.cells = tuple(cells)  # cells without a usable LEF


def _tail(stdout, stderr, size=2000):
    text = []
    for stream in (stdout, stderr):
        if isinstance(stream, bytes):
            stream = stream.decode(errors="replace")
        text.append((stream or "")[-size:])
    return "".join(text)


def _failures(stderr):
    failed = {}
    current = None
    for line in stderr.splitlines():
        if line.startswith(f"{MARK} begin "):
            current = line[len(f"{MARK} begin "):]
        elif line.startswith(f"{MARK} failed: "):
            failed.setdefault(current, line[len(f"{MARK} failed: "):])
        elif line.startswith(MARK):
            current = None
        elif line.startswith("Error") and current:
            failed.setdefault(current, line)
    return failed


def write_lefs(jobs, kit_name="sky130A"):
    """Write the LEF of every (cell, gds, lef) job in one Magic process."""
    jobs = [(cell, Path(gds).resolve(), Path(lef).resolve()) for cell, gds, lef in jobs]
    if not jobs:
        return
    rc = tech.pdk_root() / kit_name / "libs.tech" / "magic" / f"{kit_name}.magicrc"
    if not rc.is_file():
        raise LefError(f"kit {kit_name}: no Magic start-up file at {rc}")
    for cell, gds, lef in jobs:
        lef.unlink(missing_ok=True)
    lines = "\n".join(f"job {cell} {{{gds}}} {{{lef.with_suffix('')}}}" for cell, gds, lef in jobs)
    timeout = TIMEOUT + TIMEOUT_PER_CELL * len(jobs)

    # RUN MAGIC
    # stdin is closed because Magic falls back to its console after a script
    # error and would wait there until the time-out.
    with tempfile.TemporaryDirectory(prefix="rinprim-lef-") as work:
        script = Path(work) / "lef.tcl"
        script.write_text(SCRIPT.format(mark=MARK, jobs=lines))
        command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)]
        try:
            run = subprocess.run(command, cwd=work, stdin=subprocess.DEVNULL, capture_output=True,
                                 text=True, timeout=timeout, env={**os.environ, "HOME": work})
        except OSError as error:
            raise LefError(f"cannot start Magic: {error}") from None
        except subprocess.TimeoutExpired as error:
            raise LefError(f"Magic did not finish {len(jobs)} LEFs in {timeout} s\n"
                           f"{_tail(error.stdout, error.stderr)}") from None

    # CHECK EVERY LEF
    output = _tail(run.stdout, run.stderr)
    if run.returncode:
        raise LefError(f"Magic exited with status {run.returncode}\n{output}")
    if f"{MARK} done" not in run.stderr.splitlines():
        raise LefError(f"Magic stopped before the last cell\n{output}")
    failed = _failures(run.stderr)
    for cell, gds, lef in jobs:
        if cell not in failed and (not lef.is_file() or lef.stat().st_size == 0):
            failed[cell] = f"no LEF at {lef}"
    if failed:
        for cell, gds, lef in jobs:
            if cell in failed:
                lef.unlink(missing_ok=True)
        report = "\n".join(f"{cell}: {message}" for cell, message in sorted(failed.items()))
        raise LefError(f"Magic wrote no usable LEF for {len(failed)} of {len(jobs)} cells\n{report}\n{output}",
                       sorted(failed))
