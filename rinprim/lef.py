import os
import subprocess
import tempfile
from pathlib import Path

from . import tech

SCRIPT = """\
gds read {gds}
load {cell}
select top cell
lef write {lef} -hide
quit -noprompt
"""


class LefError(Exception):
    pass


def write_lef(cell, gds, lef, kit_name="sky130A"):
    rc = tech.pdk_root() / kit_name / "libs.tech" / "magic" / f"{kit_name}.magicrc"
    gds, lef = Path(gds).resolve(), Path(lef).resolve()
    with tempfile.TemporaryDirectory(prefix="rinprim-lef-") as work:
        script = Path(work) / "lef.tcl"
        script.write_text(SCRIPT.format(gds=gds, cell=cell, lef=lef.with_suffix("")))
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                             cwd=work, capture_output=True, text=True, timeout=300,
                             env={**os.environ, "HOME": work})
    if run.returncode or not lef.is_file():
        raise LefError(f"{cell}: Magic wrote no LEF\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
