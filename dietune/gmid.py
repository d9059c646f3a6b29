"""gm/ID tables of the sg13_hv devices, swept in ngspice and looked up by L and gm/ID."""

import argparse
import os
import subprocess
import tempfile
from pathlib import Path

import numpy as np
from scipy.interpolate import interp1d

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = MODELS.parent / "osdi"
LENGTHS = {"nmos": [0.45, 0.6, 1.0, 2.0, 4.0, 8.0], "pmos": [0.4, 0.6, 1.0, 2.0, 4.0, 8.0]}
WIDTH = 10.0
QUANTITIES = ["ids", "gm", "gmb", "gds", "cgg", "vth", "vdss", "sid", "sfl"]
PROCESS_LIBS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}


def spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {OSDI / name}" for name in ("psp103.osdi", "psp103_nqs.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def sweep_deck(kind, length, vsb, vds, process, temp, out):
    # the device sits with its source at vsb above the bulk, so the NMOS table taken at
    # vsb = 1.5 V carries the body effect of a loop device whose source is at vmid
    device = f"n.xm1.nsg13_hv_{kind}"
    sign = 1 if kind == "nmos" else -1
    saves = " ".join(f"@{device}[{q}]" for q in QUANTITIES)
    return f"""gm/ID sweep {kind} L={length}u
.lib {MODELS}/cornerMOShv.lib {PROCESS_LIBS[process]}
.temp {temp}
xm1 d g s b sg13_hv_{kind} w={WIDTH}u l={length}u as={WIDTH * 0.34}p ad={WIDTH * 0.34}p ps={2 * WIDTH + 0.68}u pd={2 * WIDTH + 0.68}u
vs s 0 {sign * vsb}
vb b 0 0
vd d s {sign * vds}
vg g s 0
.control
save {saves}
dc vg 0 {sign * 2.5} {sign * 0.01}
wrdata {out} {saves}
.endc
.end
"""


def build(kind, length, vsb=0.0, vds=0.75, process="tt", temp=27, folder=None):
    with tempfile.TemporaryDirectory(dir=folder) as work:
        work = Path(work)
        spiceinit(work)
        deck = work / "sweep.sp"
        deck.write_text(sweep_deck(kind, length, vsb, vds, process, temp, "sweep.txt"))
        run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, capture_output=True, text=True)
        data_file = work / "sweep.txt"
        if run.returncode != 0 or not data_file.exists():
            raise RuntimeError(f"ngspice sweep failed for {kind} L={length}u:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        raw = np.loadtxt(data_file)
    vgs = np.abs(raw[:, 0])
    columns = {q: np.abs(raw[:, 2 * i + 1]) for i, q in enumerate(QUANTITIES)}
    columns["vgs"] = vgs
    return columns


def build_all(process="tt", temp=27, folder=None):
    tables = {}
    for kind, lengths in LENGTHS.items():
        body = [0.0, 1.5] if kind == "nmos" else [0.0]
        for vsb in body:
            for length in lengths:
                tables[(kind, vsb, length)] = build(kind, length, vsb, process=process, temp=temp, folder=folder)
    return tables


def save(tables, path):
    flat = {}
    for (kind, vsb, length), columns in tables.items():
        for name, values in columns.items():
            flat[f"{kind}|{vsb}|{length}|{name}"] = values
    np.savez_compressed(path, **flat)


def load(path):
    flat = np.load(path)
    tables = {}
    for key in flat.files:
        kind, vsb, length, name = key.split("|")
        tables.setdefault((kind, float(vsb), float(length)), {})[name] = flat[key]
    return tables


def lookup(tables, kind, length, gm_id, vsb=0.0):
    """Device figures at one gm/ID, per um of width, for the nearest swept L."""
    candidates = [key for key in tables if key[0] == kind and key[1] == vsb]
    if not candidates:
        raise KeyError(f"no table for {kind} at vsb={vsb}")
    key = min(candidates, key=lambda k: abs(np.log(k[2] / length)))
    columns = tables[key]
    ratio = columns["gm"] / np.maximum(columns["ids"], 1e-30)
    valid = (columns["ids"] > 1e-12) & (columns["vgs"] > 0.05)
    order = np.argsort(ratio[valid])
    curve = ratio[valid][order]
    if not curve[0] <= gm_id <= curve[-1]:
        raise ValueError(f"gm/ID {gm_id} outside {curve[0]:.1f} to {curve[-1]:.1f} for {kind} L={key[2]}u")

    def at(name):
        return float(interp1d(curve, columns[name][valid][order])(gm_id))

    ids = at("ids")
    cgg = at("cgg")
    gm = at("gm")
    return {
        "L_um": key[2],
        "id_per_um": ids / WIDTH,
        "vgs": at("vgs"),
        "vth": at("vth"),
        "vdsat": at("vdss"),
        "gm_gds": gm / at("gds"),
        "gmb_gm": at("gmb") / gm,
        "ft_hz": gm / (2 * np.pi * cgg),
        "cgg_per_um": cgg / WIDTH,
        # flicker corner against the channel's own thermal noise
        "flicker_corner_hz": at("sfl") / at("sid"),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--process", default="tt", choices=sorted(PROCESS_LIBS))
    parser.add_argument("--temp", type=float, default=27)
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    tables = build_all(args.process, args.temp, folder=out)
    path = out / f"sg13_hv_{args.process}_{args.temp:g}C.npz"
    save(tables, path)

    print(f"{'device':<14}{'L um':>6}{'ID/W uA/um':>12}{'VGS':>7}{'Vdsat':>7}{'gm/gds':>8}{'fT MHz':>9}{'fc kHz':>9}")
    for (kind, vsb, length) in sorted(tables):
        row = lookup(tables, kind, length, 10.0, vsb)
        label = f"{kind} vsb{vsb:g}"
        print(f"{label:<14}{length:>6g}{row['id_per_um'] * 1e6:>12.3f}{row['vgs']:>7.3f}{row['vdsat']:>7.3f}"
              f"{row['gm_gds']:>8.0f}{row['ft_hz'] / 1e6:>9.0f}{row['flicker_corner_hz'] / 1e3:>9.0f}")
    print(f"written {path} (gm/ID 10 shown)")


if __name__ == "__main__":
    main()
