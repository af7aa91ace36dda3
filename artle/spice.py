"""ngspice runs outside sign-off."""

import os
import pathlib
import re
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "artle.limits.toml"
FIXTURE = ROOT / "benches" / "fixture.spice"

CORNER_KEYS = {"name", "process", "vdd", "temp", "res", "cap"}
PROCESSES = {"tt", "ss", "ff", "sf", "fs"}
PASSIVES = {"typ": ("nom", "typical"), "low": ("low", "low"), "high": ("high", "high")}

LEAF_CELLS = ["artle_ota", "artle_bias", "artle_string_bias", "artle_coarse_dac", "artle_fine_dac",
              "artle_cap_bank"]
CELLS = LEAF_CELLS + ["artle"]
DESIGNS = ("artle", "artle2")

# artle2's operating point checks: how far each section may sit from its input, and the range
# of every inner node of the blocks whose strings can land on a false point
SPLIT_LIMIT_V = 0.05
STRING_BLOCKS = [("xcoarse", "artle_coarse_dac"), ("xfine", "artle_fine_dac"), ("xstring", "artle_string_bias")]
RAIL_LOW_V = -0.1
RAIL_HIGH_V = 2.0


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


def config_tables(path=LIMITS):
    """Return the tables of a TOML configuration and of every file it includes, includes first."""
    found = []

    def load(file, chain):
        file = (ROOT / file).resolve()
        if file in chain:
            raise SimulationError(f"{file} includes itself")
        try:
            with open(file, "rb") as handle:
                table = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise SimulationError(f"{file}: cannot be read ({error})") from error
        included = table.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            load(name, chain + [file])
        found.append(table)

    load(path, [])
    return found


def corners(path=LIMITS):
    """Return {name: corner} from the [[corner]] tables of a configuration and its includes."""
    found = {}
    for entry in (entry for table in config_tables(path) for entry in table.get("corner", [])):
        name = entry.get("name")
        where = f"{path}: corner {name!r}"

        # Check the keys before any value
        if unknown := sorted(set(entry) - CORNER_KEYS):
            raise SimulationError(f"{where} has unknown keys {', '.join(unknown)}")
        if missing := [key for key in ("name", "process", "vdd", "temp") if key not in entry]:
            raise SimulationError(f"{where} has no {', '.join(missing)}")
        if name in found:
            raise SimulationError(f"{where} is given twice")

        # Check the values
        res, cap = entry.get("res", "typ"), entry.get("cap", "typ")
        if entry["process"] not in PROCESSES:
            raise SimulationError(f"{where}: process {entry['process']!r} is not one of "
                                  f"{', '.join(sorted(PROCESSES))}")
        if res not in PASSIVES or cap not in PASSIVES:
            raise SimulationError(f"{where}: res and cap are each one of {', '.join(PASSIVES)}")
        # Leave res and cap out only together, because the kit moves them together
        if (res == "typ") != (cap == "typ"):
            raise SimulationError(f"{where}: give res and cap both, or neither")
        for key in ("vdd", "temp"):
            if isinstance(entry[key], bool) or not isinstance(entry[key], (int, float)):
                raise SimulationError(f"{where}: {key} is {entry[key]!r}, not a number")
        found[name] = {"process": entry["process"], "vdd": entry["vdd"], "temp": entry["temp"],
                       "res": res, "cap": cap}
    if not found:
        raise SimulationError(f"{path} has no [[corner]]")
    return found


def header(corner="tt", mismatch=False, temp=None, vdd=None, config=LIMITS):
    """Model includes, temperature and supply for one corner of config, as sign-off writes them."""
    table = corners(config)
    if corner not in table:
        raise SimulationError(f"unknown corner {corner!r}, {config} has {', '.join(table)}")
    setting = table[corner]
    models = pdk_root()
    res, res_file = PASSIVES[setting["res"]]
    cap, cap_file = PASSIVES[setting["cap"]]
    rescap = f"res_{res_file}__cap_{cap_file}"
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
    lines.append(f".include {models}/rescap/{rescap}.spice")
    lines.append(f".include {models}/rescap/{rescap}__lin.spice")
    lines.append(f".temp {setting['temp'] if temp is None else temp}")
    lines.append(f".param vdd={setting['vdd'] if vdd is None else vdd}")
    return "\n".join(lines) + "\n"


def cell_includes(cells=CELLS):
    """Include lines for the project's own subcircuits."""
    return "".join(f".include {ROOT / 'spice' / (cell + '.spice')}\n" for cell in cells)


def design_cells(design="artle"):
    """The leaf cells and the top subcircuit of one design."""
    if design not in DESIGNS:
        raise SimulationError(f"unknown design {design!r}, expected one of {', '.join(DESIGNS)}")
    return LEAF_CELLS + [design]


def top_includes(design="artle"):
    """Include lines for the subcircuits and the bench fixture."""
    return cell_includes(design_cells(design)) + f".include {FIXTURE}\n"


def filter_lines(coarse, fine, select, source="dc 0.4", design="artle"):
    """Supply, source, fixture, code levels and filter, wired as in the benches."""
    design_cells(design)  # refuse an unknown design
    return [
        "Vsupply vdd 0 {vdd}",
        f"Vsource source 0 {source}",
        "Xfixture vdd 0 source vin vout ibias artle_fixture",
        "Xcodes vdd 0 c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle_codes "
        f"coarse={coarse} fine={fine} select={select}",
        f"Xfilter vdd 0 vin vout ibias c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel {design}",
    ]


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


def inner_nodes(cell):
    """Return the nodes of spice/CELL.spice that are not its ports, in the order met."""
    path = ROOT / "spice" / f"{cell}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise SimulationError(f"{path}: cannot be read ({error})") from error
    header = re.search(rf"^\.subckt {cell} (.*)$", text, re.M)
    if not header:
        raise SimulationError(f"{path}: no .subckt {cell} line")
    ports = {word for word in header.group(1).split() if "=" not in word}
    found = []
    for line in text.splitlines():
        if not line or line[0] not in "XRC":
            continue
        words = [word for word in line.split("$")[0].split() if "=" not in word]
        for node in words[1:-1]:
            if node not in ports and node not in found:
                found.append(node)
    if not found:
        raise SimulationError(f"{path}: no inner nodes found")
    return found


def string_nodes_line(core):
    """The control line that lists every checked block's inner nodes under the core's path."""
    nodes = [f"{core}{instance}.{node}" for instance, cell in STRING_BLOCKS for node in inner_nodes(cell)]
    return "set string_nodes = ( " + " ".join(nodes) + " )"


def operating_point_check(middle, indent="", label=""):
    """Lines that follow an op and stop the run on a dead or false operating point.

    They need string_nodes_line() earlier in the control block. A coupled version met a dead
    point at coarse 36, fine 31, whose output sat at a rail and read -240 dB at 1 mHz; artle2
    met a false one at 70 C, where the coarse DAC's tree held nodes at 9 V and swapped vkeep
    and vdump. Each test passes the good case and stops in its else branch, so a missing or NaN
    value stops too, which a plain 'if split > 0.05' lets pass.
    """
    centre = (RAIL_LOW_V + RAIL_HIGH_V) / 2
    half = (RAIL_HIGH_V - RAIL_LOW_V) / 2
    lines = [f"let split_middle = abs(v({middle}) - v(vin))",
             f"let split_output = abs(v(vout) - v({middle}))"]
    for vector, what in (("split_middle", "v1 - vin"), ("split_output", "vout - v1")):
        lines += [f"if {vector} <= {SPLIT_LIMIT_V:g}",
                  "else",
                  f"  echo \"stop: {label}{what} is $&{vector} V after .op, "
                  f"outside {SPLIT_LIMIT_V * 1000:g} mV\"",
                  "  quit 1",
                  "end"]
    lines += ["foreach node $string_nodes",
              "  let level = v($node)",
              f"  if abs(level - {centre:g}) <= {half:g}",
              "  else",
              f"    echo \"stop: {label}$node is at $&level V after .op, "
              f"outside {RAIL_LOW_V:g} to {RAIL_HIGH_V:g} V\"",
              "    quit 1",
              "  end",
              "end"]
    return [indent + line for line in lines]
