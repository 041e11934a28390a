"""Magic steps: GDS -> .mag with mask hints kept and a fixed timestamp (gds2mag.tcl)."""
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

TCL = Path(__file__).with_name("gds2mag.tcl")


class MagicError(Exception):
    """Magic failed or is missing; the message names the cell."""


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set")
    rc = Path(root) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not rc.is_file():
        raise MagicError(f"no Magic set-up at {rc}")
    return rc


def gds_to_mag(cell, gds, out_mag, timeout_s=300):
    """Write out_mag from gds through Magic; nothing is written unless Magic succeeded."""
    if shutil.which("magic") is None:
        raise MagicError(f"{cell}: magic is not on PATH")
    rc = magicrc()
    with tempfile.TemporaryDirectory(prefix=f"mag_{cell}_") as tmp:
        env = dict(os.environ, CELL=cell, GDS=str(Path(gds).resolve()), MAGDIR=tmp)
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(TCL)],
                             env=env, cwd=tmp, capture_output=True, text=True, timeout=timeout_s)
        made = Path(tmp) / f"{cell}.mag"
        if run.returncode != 0 or not made.is_file():
            raise MagicError(f"{cell}: Magic did not write the .mag (exit {run.returncode}): "
                             + (run.stderr.strip() or run.stdout.strip()[-400:]))
        Path(out_mag).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(made, str(out_mag) + ".tmp")
        os.replace(str(out_mag) + ".tmp", out_mag)
