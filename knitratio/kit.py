"""IHP SG13G2 model headers and stand-alone ngspice runs."""

import os
import re
import shutil
import subprocess
from pathlib import Path

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = MODELS.parent / ".spiceinit"
# The kit's standard-cell Verilog models, which the sequencer's RTL needs for its clock gates (sg13g2_lgcp_1)
CELL_VERILOG = tuple(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog" / name
                     for name in ("sg13g2_stdcell.v", "sg13g2_udp.v"))

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.2, "temp": 27, "res": "typ", "cap": "typ"},
    "ss_cold": {"process": "ss", "vdd": 1.08, "temp": 0, "res": "wcs", "cap": "wcs"},
    "ff_hot": {"process": "ff", "vdd": 1.32, "temp": 70, "res": "bcs", "cap": "bcs"},
}


def header(corner="tt"):
    """The .lib lines and temperature of one corner, as signoff writes them."""
    values = CORNERS[corner]
    process, res, cap = values["process"], values["res"], values["cap"]
    lines = [
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".temp {values['temp']}",
        f".param vdd={values['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def run(deck_text, folder, name="run"):
    """Write the deck into folder beside the kit's .spiceinit and run ngspice in batch mode there."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*error\b|timestep too small|simulation\(s\) aborted", log):
        raise RuntimeError(f"ngspice failed in {folder}: see {name}.log")
    return log
