#!/usr/bin/env python3
"""ARTLE noise replica run."""

import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "runs" / "noise_replica"
sys.path.insert(0, str(ROOT / "tools"))

import make_dacs  # noqa: E402

CONFIG = "benches/noise_replica.toml"
BUILD = "build/noise_replica"
VARIANTS = {"kit": "spice/artle_coarse_dac.spice", "replica": f"{BUILD}/artle_coarse_dac.spice"}

# Generator groups, matched on the names that ngspice gives each integrated output noise
GROUPS = {
    "coarse_heads": ("coarse string, res_xhigh_po contact heads",
                     r"r\.xfilter\.xcore\.xcoarse\.xr\d+\.x0\.rend[12]"),
    "coarse_bodies": ("coarse string, res_xhigh_po bodies", r"r\.xfilter\.xcore\.xcoarse\.xr\d+\.x0\.rbody"),
    "coarse_plain": ("coarse string, plain resistors", r"r\.xfilter\.xcore\.xcoarse\.rr\d+"),
    "fine_string": ("fine string, res_high_po heads and bodies",
                    r"r\.xfilter\.xcore\.xfine\.xr\d+\.r(head|body)"),
    "degeneration": ("degeneration, res_high_po heads and bodies",
                     r"r\.xfilter\.xcore\.xota\.xrd\d+\.r(head|body)"),
    "source": ("10 kohm source", r"r\.xfixture\.rsource"),
}
OUTPUTS = ["vkeep", "vdump", "vcasp"]
TAP_NODES = 126
BOLTZMANN = 1.380649e-23


def values(path):
    """Every "name = number" line of an ngspice print."""
    table = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition(" = ")
        if value:
            table[name.strip()] = float(value)
    if not table:
        raise SystemExit(f"{path}: no values")
    return table


def groups(folder):
    """Generator count and input-referred rms noise (V) of each group."""
    noise = values(folder / "detail_noise.txt")
    gain = 1e6 * noise["onoise_total"] / noise["vn"]
    result = {}
    for group, (_, pattern) in GROUPS.items():
        found = [value for name, value in noise.items()
                 if name.startswith("onoise_total_") and re.fullmatch(pattern, name[len("onoise_total_"):])]
        result[group] = (len(found), math.sqrt(sum(value * value for value in found)) / gain)
    return noise["vn"], result


def taps(folder):
    """Coarse tap and output voltages at the operating point."""
    found = {name.rsplit(".", 1)[1]: value for name, value in values(folder / "detail_op.txt").items()
             if re.fullmatch(r"xfilter\.xcore\.(xcoarse\.tap\d+|vkeep|vdump|vcasp)", name)}
    if len(found) != TAP_NODES:
        raise SystemExit(f"{folder}: {len(found)} coarse nodes, expected {TAP_NODES}")
    return found


def bench_figure(path, name):
    match = re.search(rf"^{name} = (\S+)$", path.read_text(), re.MULTILINE)
    if not match:
        raise SystemExit(f"{path}: no {name}")
    return float(match.group(1))


def top_section():
    """Head and body resistance (ohm) of the piece above the taps, from the generator's model."""
    _, _, length, low_volt, _ = make_dacs.coarse_string()[0]
    fixed, per_um = make_dacs.xhigh_line(make_dacs.COARSE_WIDTH, low_volt)
    total = fixed + per_um * length
    heads = total - per_um * (length - 0.0592)
    return heads, total - heads


def density(ohm):
    """Thermal noise density (V per root Hz) at the sizing temperature."""
    return math.sqrt(4 * BOLTZMANN * (make_dacs.SIZING_CELSIUS + 273.15) * ohm)


def detail():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    _, result = groups(folder)
    for group, (count, volts) in result.items():
        print(f"{group}_generators = {count}")
        print(f"{group}_nvrms = {1e9 * volts:.6g}")
    voltages = taps(folder)
    for name in OUTPUTS:
        print(f"{name}_v = {voltages[name]:.9g}")


def run():
    os.chdir(ROOT)
    commands = [[sys.executable, "tools/make_dacs.py", "--ideal-coarse", BUILD]]
    for variant, coarse in VARIANTS.items():
        commands.append(["signoff", "sim", CONFIG, "noise", "noise_detail", "--corner", "tt", "-j", "1",
                         "-D", f"coarse={coarse}", "--out", f"{BUILD}/{variant}"])

    # Write the replica, then simulate both strings one after the other
    for command in commands:
        print("run:", " ".join(command), flush=True)
        subprocess.run(command, check=True)

    # Collect the figures of both runs
    figures = {}
    for variant in VARIANTS:
        spec = ROOT / BUILD / variant / "spec"
        bench = bench_figure(spec / "noise" / "tt" / "run.log", "vn_uvrms")
        total, result = groups(spec / "noise_detail" / "tt")
        figures[variant] = (bench, total, result, taps(spec / "noise_detail" / "tt"))
    kit, replica = figures["kit"], figures["replica"]

    # Compare the operating points
    worst = max(kit[3], key=lambda name: abs(replica[3][name] - kit[3][name]))
    worst_uv = 1e6 * (replica[3][worst] - kit[3][worst])

    # Write the summary
    shown = [" ".join(command).replace(sys.executable, "python3") for command in commands]
    string_uv = math.sqrt(replica[1] ** 2 - kit[1] ** 2)
    heads, body = top_section()
    lines = [
        "# generated by tools/noise_replica.py (make noise-replica) from ngspice runs at tt",
        "",
        "Commands",
        *[f"  {command}" for command in shown],
        "",
        "Noise bench at the 50 Hz setting, 10 mHz to 10 kHz, input-referred",
        f"  {'':44} {'kit string':>14} {'replica':>14}",
        f"  {'vn_uvrms, noise bench (uVrms)':44} {kit[0]:14.4f} {replica[0]:14.4f}",
        f"  {'vn, noise_detail deck (uVrms)':44} {kit[1]:14.7f} {replica[1]:14.7f}",
        f"  replica minus kit: {replica[1] - kit[1]:.7f} uVrms",
        f"  coarse string share, root of the difference of squares: {1e3 * string_uv:.1f} nVrms",
        "",
        "Integrated noise by group, input-referred",
        f"  {'':44} {'kit string':>14} {'replica':>14}",
        f"  {'group':44} {'count':>4} {'nVrms':>9} {'count':>4} {'nVrms':>9}",
    ]
    for group, (label, _) in GROUPS.items():
        kit_count, kit_volts = kit[2][group]
        replica_count, replica_volts = replica[2][group]
        lines.append(f"  {label:44} {kit_count:4d} {1e9 * kit_volts:9.2f} "
                     f"{replica_count:4d} {1e9 * replica_volts:9.2f}")
    lines += [
        "",
        "Operating point, coarse DAC",
        f"  nodes compared: {len(kit[3])} (tap0 to tap122, vkeep, vdump, vcasp)",
        f"  largest replica minus kit difference: {worst_uv:.3f} uV at {worst}",
        *[f"  {name}: kit {kit[3][name]:.6f} V, replica {replica[3][name]:.6f} V" for name in OUTPUTS],
        "",
        "Section above the taps, from the generator's res_xhigh_po model at 27 C (no run)",
        f"  two contact heads {heads:.1f} ohm, {1e9 * density(heads):.2f} nV/rtHz, the noise that .noise sees",
        f"  body {body / 1e6:.4f} Mohm, {1e9 * density(body):.1f} nV/rtHz, silent in .noise",
    ]
    OUTPUT.mkdir(parents=True, exist_ok=True)
    path = OUTPUT / "summary.txt"
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path.relative_to(ROOT)}")


# The string this replica copies, which ran from vdd to vss
STUDIED_COMMIT = "3e32df7"


def studied_string():
    """Fail unless tools/make_dacs.py still builds the string that ran from vdd to vss."""
    if not hasattr(make_dacs, "COARSE_TAP_SEGMENTS"):
        raise SystemExit("tools/make_dacs.py builds the string held from vdd, not the one this replica copies; "
                         f"run it in a worktree at commit {STUDIED_COMMIT} (runs/noise_replica/summary.txt)")


if __name__ == "__main__":
    studied_string()
    if sys.argv[1:] == ["detail"]:
        detail()
    elif sys.argv[1:] == ["run"]:
        run()
    else:
        sys.exit("usage: noise_replica.py detail | run")
