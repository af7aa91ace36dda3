"""ngspice runs outside sign-off."""

import os
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "rescap": "res_typical__cap_typical"},
    "ss_cold": {"process": "ss", "vdd": 1.7, "temp": 0, "rescap": "res_high__cap_high"},
    "ss_hot": {"process": "ss", "vdd": 1.7, "temp": 70, "rescap": "res_high__cap_high"},
    "ff_hot": {"process": "ff", "vdd": 1.9, "temp": 70, "rescap": "res_low__cap_low"},
}

PARAMETER_SETS = {
    "res_typical__cap_typical": ("nom", "nom"),
    "res_high__cap_high": ("high", "high"),
    "res_low__cap_low": ("low", "low"),
}

CELLS = ["artle_ota", "artle_bias", "artle_coarse_dac", "artle_fine_dac", "artle_cap_bank", "artle"]


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed no result."""


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = pathlib.Path(root) / "sky130A" / "libs.tech" / "combined"
    if not path.is_dir():
        raise SimulationError(f"no sky130A combined models under {root}")
    return path


def header(corner="tt", mismatch=False, temp=None, vdd=None):
    """Model includes, temperature and supply for one corner, as sign-off writes them."""
    if corner not in CORNERS:
        raise SimulationError(f"unknown corner {corner!r}")
    setting = CORNERS[corner]
    models = pdk_root()
    res, cap = PARAMETER_SETS[setting["rescap"]]
    process = setting["process"]
    switch = 1 if mismatch else 0
    lines = [
        f".param MC_MM_SWITCH={switch}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    for name in (f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{cap}",
                 "models_global", "models_fet", "models_bjt", "models_diodes",
                 "models_resistors", "models_capacitors"):
        lines.append(f".include {models}/continuous/{name}.spice")
    lines.append(f".include {models}/corners/{process}.spice")
    lines.append(f".include {models}/corners/{process}/specialized_cells.spice")
    lines.append(f".include {models}/rescap/{setting['rescap']}.spice")
    lines.append(f".include {models}/rescap/{setting['rescap']}__lin.spice")
    lines.append(f".temp {setting['temp'] if temp is None else temp}")
    lines.append(f".param vdd={setting['vdd'] if vdd is None else vdd}")
    return "\n".join(lines) + "\n"


def cell_includes(cells=CELLS):
    """Include lines for the project's own subcircuits."""
    return "".join(f".include {ROOT / 'spice' / (cell + '.spice')}\n" for cell in cells)


def run(deck_text, folder, name="run", timeout=1800):
    """Write a deck into folder, run ngspice in batch mode there, and return its log."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice ran past {timeout} s on {deck}") from error
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "singular matrix" in lowered:
            raise SimulationError(f"ngspice reported '{line.strip()}' on {deck}")
    return text
