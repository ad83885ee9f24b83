"""Writes doc/op_points.rst: the headroom of the PMOS mirrors, their cascodes and MN2's
NMOS cascodes at every corner, from the op_points bench run by signoff sim on the schematics.

    python doc/op_points.py          runs the bench at each corner, then writes the table
    python doc/op_points.py --read   writes the table from the runs already in build/op_points
"""

import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "op_points"
OUTPUT = ROOT / "doc" / "op_points.rst"
MARGIN = 0.030

# configurations that run the bench, each with the file that lists its corners
CONFIGS = [
    ("signoff/arete_ref.toml", "signoff/arete_ref.limits.toml"),
    ("signoff/arete_ref_crossed.toml", "signoff/arete_ref_crossed.toml"),
    ("crossings/crossings.toml", "crossings/crossings.toml"),
]

# name in the table, its devices as the bench prints them (a mirror is two devices in
# series, whose upper half runs in triode by design), what it does
DEVICES = [
    ("MP1", ("xptat.xmp1a", "xptat.xmp1b"), "PTAT mirror, input"),
    ("MPC1", ("xptat.xmpc1",), "its cascode, inside MP1's diode loop"),
    ("MP2", ("xptat.xmp2a", "xptat.xmp2b"), "PTAT mirror into MN1"),
    ("MPC2", ("xptat.xmpc2",), "cascode"),
    ("MP3", ("xntc.xmp3a", "xntc.xmp3b"), "NTC mirror into R2"),
    ("MPC3", ("xntc.xmpc3",), "cascode"),
    ("MP4", ("xntc.xmp4a", "xntc.xmp4b"), "NTC mirror into Q1, no cascode"),
    ("MP5", ("xsum.xmp5a", "xsum.xmp5b"), "PTAT copy into R3"),
    ("MPC5", ("xsum.xmpc5",), "cascode"),
    ("MP6", ("xsum.xmp6a", "xsum.xmp6b"), "NTC copy into R3"),
    ("MPC6", ("xsum.xmpc6",), "cascode"),
    ("MNC2", ("xptat.xmnc2a",), "MN2's cascode, one of six units"),
    ("MND2", ("xptat.xmnd2a",), "MNC2's cascode, one of six units"),
]

# the pair and its cascodes, listed for their VDS; MN1 is a diode
PAIR = [
    ("MN1", ("xptat.xmn1",), "pair diode"),
    ("MN2", ("xptat.xmn2a",), "pair, one of eight units"),
    ("MNX", ("xptat.xmnx",), "cascode diode on MN1"),
    ("MNX2", ("xptat.xmnx2",), "cascode diode on MNX"),
]


class TableError(RuntimeError):
    pass


def corners():
    found = {}
    for config, listing in CONFIGS:
        for corner in tomllib.loads((ROOT / listing).read_text())["corner"]:
            found.setdefault(corner["name"], (config, corner))
    return found


def run(name, config):
    out = RUNS / name
    command = ["signoff", "sim", config, "op_points", "--corner", name, "--samples", "0",
               "--schematic", "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise TableError(f"{name}: signoff sim failed\n{result.stdout}{result.stderr}")


def read(name):
    files = sorted((RUNS / name).glob("spec/op_points/*/op_points.txt"))
    if len(files) != 1:
        raise TableError(f"{name}: expected one op_points.txt under {RUNS / name}, found {len(files)}")
    nodes, devices = {}, {}
    for line in files[0].read_text().splitlines():
        fields = line.split()
        if len(fields) == 2:
            nodes[fields[0]] = float(fields[1])
        elif len(fields) == 5:
            devices[fields[0]] = [float(value) for value in fields[1:]]
        else:
            raise TableError(f"{name}: unreadable line {line!r}")
    wanted = [device for _, parts, _ in DEVICES + PAIR for device in parts]
    missing = [device for device in wanted if device not in devices]
    if missing:
        raise TableError(f"{name}: no operating point for {', '.join(missing)}")
    return nodes, devices


def composite(devices, parts):
    """Current, VDS, VGS and VDSsat of a device or of two in series: the series pair
    saturates with its lower half, so its VDSsat is the upper half's VDS plus the lower
    half's VDSsat."""
    ids, vds, vgs, vdss = devices[parts[-1]]
    if len(parts) == 2:
        upper = devices[parts[0]]
        vgs = upper[2]
        vdss = upper[1] + vdss
        vds = upper[1] + vds
    return ids, vds, vgs, vdss


def table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()
              for row in rows[1:]]
    return lines + [rule]


def revision():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise TableError("no git revision")
    return result.stdout.strip()


def main():
    found = corners()
    if "--read" not in sys.argv[1:]:
        for name, (config, _) in found.items():
            run(name, config)
    points = {name: read(name) for name in found}

    margins = [["device"] + list(found)]
    short = []
    for label, parts, _ in DEVICES:
        row = [label]
        for name in found:
            _, vds, _, vdss = composite(points[name][1], parts)
            margin = vds - vdss
            row.append(f"{margin * 1000:+.0f}")
            if margin < MARGIN:
                short.append((label, name, margin))
        margins.append(row)

    conditions = [["corner", "process", "vdd (V)", "temp (C)", "passives", "pg (V)",
                   "pcas (V)", "top (V)", "vdd - top (V)", "MN1 VDS (mV)", "MN2 - MN1 VDS (mV)",
                   "MPSW drop (mV)"]]
    for name, (_, corner) in found.items():
        nodes, devices = points[name]
        passives = "/".join(corner.get(kind, "typ") for kind in ("res", "cap", "hbt"))
        mn1 = devices["xptat.xmn1"][1]
        conditions.append([name, corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                           passives, f"{nodes['pg']:.3f}", f"{nodes['pcas']:.3f}",
                           f"{nodes['top']:.3f}", f"{nodes['vdd'] - nodes['top']:.3f}",
                           f"{mn1 * 1000:.1f}",
                           f"{(devices['xptat.xmn2a'][1] - mn1) * 1000:+.1f}",
                           f"{(nodes['pg'] - nodes['dc2']) * 1000:.1f}"])

    lines = [
        "Operating points of the mirrors",
        "===============================",
        "",
        f"Generated by doc/op_points.py from the op_points bench on revision {revision()}",
        "(signoff sim on the schematics, no mismatch, 0.6 V tap, trim code 16); edit the",
        "script, not this file.",
        "",
        "Every mirror device and cascode, MN2's NMOS cascodes among them, should sit at",
        "least 30 mV above its saturation voltage. The first table gives VDS - VDSsat in mV, with VDSsat as PSP prints it",
        "(vdss) and magnitudes for PMOS. Each mirror is two devices in series whose upper",
        "half runs in triode, so its VDS and VDSsat are taken across both, with the lower",
        "half's VDSsat. MP4 feeds Q1 without a cascode and holds far more.",
        "",
    ]
    lines += table(margins)
    lines += ["", "Devices under the 30 mV:", ""]
    if short:
        lines += [f"- {label} at {name}: {margin * 1000:+.0f} mV" for label, name, margin in short]
    else:
        lines += ["- none"]
    lines += ["", "Corners and the nodes that set the headroom:", ""]
    lines += table(conditions)
    lines += ["", "Each device's current, VDS, VGS and VDSsat:", ""]
    for name in found:
        rows = [["device", "role", "ids (nA)", "vds (V)", "vgs (V)", "vdss (V)"]]
        for label, parts, role in DEVICES + PAIR:
            ids, vds, vgs, vdss = composite(points[name][1], parts)
            rows.append([label, role, f"{ids * 1e9:.1f}", f"{vds:.4f}", f"{vgs:.4f}", f"{vdss:.4f}"])
        lines += [name, "-" * len(name), ""] + table(rows) + [""]
    OUTPUT.write_text("\n".join(lines).rstrip() + "\n")


if __name__ == "__main__":
    try:
        main()
    except (TableError, OSError, KeyError, ValueError) as error:
        print(f"op_points: {error}", file=sys.stderr)
        sys.exit(1)
