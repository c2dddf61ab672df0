"""ngspice runs for the lane's benches."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

CORNERS = {
    "tt": dict(process="tt", res="typ", cap="typ", hbt="typ", dio="tt", vdd=1.2, vcc=2.5, temp=27),
    "ss_hot": dict(process="ss", res="wcs", cap="wcs", hbt="wcs", dio="ss", vdd=1.14, vcc=2.375, temp=125),
    "ss_cold": dict(process="ss", res="wcs", cap="wcs", hbt="wcs", dio="ss", vdd=1.14, vcc=2.375, temp=-40),
    "ff_cold": dict(process="ff", res="bcs", cap="bcs", hbt="bcs", dio="ff", vdd=1.26, vcc=2.625, temp=-40),
}

ERROR_PATTERNS = re.compile(
    r"(^Error|error:|Error on line|fatal|doAnalyses: TRAN:  Timestep too small|"
    r"no such vector|could not find|unknown subckt|simulation\(s\) aborted)",
    re.IGNORECASE | re.MULTILINE,
)


def models_dir():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def header(corner="tt", **overrides):
    """Model and corner lines as signoff writes them, for runs outside signoff."""
    values = dict(CORNERS[corner])
    values.update(overrides)
    models = models_dir() / "models"
    lines = [
        f"* {corner}",
        f".lib {models}/cornerMOSlv.lib mos_{values['process']}",
        f".lib {models}/cornerMOShv.lib mos_{values['process']}",
        f".lib {models}/cornerRES.lib res_{values['res']}",
        f".lib {models}/cornerCAP.lib cap_{values['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{values['hbt']}",
        f".lib {models}/cornerDIO.lib dio_{values['dio']}",
        f".temp {values['temp']}",
        f".param vdd={values['vdd']}",
        f".param vcc={values['vcc']}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = models_dir() / "osdi"
    return (
        "set num_threads=1\n"
        "set ngbehavior=hsa\n"
        f"osdi '{osdi}/psp103.osdi'\n"
        f"osdi '{osdi}/psp103_nqs.osdi'\n"
        f"osdi '{osdi}/r3_cmc.osdi'\n"
    )


def run(deck, folder, name="deck", timeout=3600):
    """Write the deck into folder, run ngspice in batch mode there, and return its log.

    Raises RuntimeError when ngspice fails or its log shows an error.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", path.name],
        cwd=folder, capture_output=True, text=True, timeout=timeout, env=env,
    )
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited {result.returncode} on {path}; see {folder / (name + '.log')}")
    match = ERROR_PATTERNS.search(log)
    if match:
        raise RuntimeError(f"ngspice reported '{match.group(0)}' on {path}; see {folder / (name + '.log')}")
    return log


def include_cells(*names):
    """Include lines for leaf blocks in circuits/."""
    return "".join(f".include {ROOT / 'circuits' / (n + '.sp')}\n" for n in names)
