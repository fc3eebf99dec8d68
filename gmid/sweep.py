#!/usr/bin/env python3
import argparse
import concurrent.futures
import csv
import math
import os
import pathlib
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "gmid"

# lengths in um, and the native device's shortest bin starts at 0.9 um
DEVICES = {
    "nfet_g5v0d10v5": {"polarity": 1, "lengths": [0.5, 1, 2, 4], "vgs_min": 0.2},
    "pfet_g5v0d10v5": {"polarity": -1, "lengths": [0.5, 1, 2, 4], "vgs_min": 0.2},
    "nfet_05v0_nvt": {"polarity": 1, "lengths": [0.9, 1, 1.8, 2, 4], "vgs_min": -0.5},
}

# locked corners: models, supply (V), temperature (C)
CORNERS = {
    "tt": ("tt", 3.3, 27),
    "ss": ("ss", 3.135, 0),
    "ff": ("ff", 3.465, 85),
}

WIDTH = 10.0

# source and drain extent (um) for ad, as, pd, ps
DIFFUSION = 0.29

VGS_MAX = 2.5
VGS_STEP = 0.01
PARAMETERS = ["id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo", "vdsat", "vth"]

COLUMNS = [
    "vgs_v", "vds_v", "id_a", "gm_s", "gds_s", "cgg_f", "gm_id_per_v",
    "ft_hz", "gain", "id_w_ua_per_um", "vdsat_v", "vth_v", "vov_v",
]


def length_tag(length):
    return f"{length:g}".replace(".", "p")


def table_path(device, corner, length):
    return BUILD / f"{device}_{corner}_{length_tag(length)}.csv"


def instances():
    for device, spec in DEVICES.items():
        for index, length in enumerate(spec["lengths"]):
            name = f"x{device.split('_')[0]}{index}{device.split('_')[-1]}"
            yield device, spec, length, name


def vector(name, device, parameter):
    return f"@m.{name}.msky130_fd_pr__{device}[{parameter}]"


def write_deck(corner, vds):
    models, supply, temperature = CORNERS[corner]
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("sweep.py: PDK_ROOT is not set")
    library = pathlib.Path(pdk_root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        sys.exit(f"sweep.py: model library not found: {library}")

    vgs_min = min(spec["vgs_min"] for spec in DEVICES.values())
    area = WIDTH * DIFFUSION
    perimeter = 2 * (WIDTH + DIFFUSION)
    lines = [
        f"* gm/id sweep, corner {corner} ({supply} V supply, {temperature} C), vds {vds} V",
        f".lib {library} {models}",
        f".temp {temperature}",
        "",
        "vgs gn 0 0",
        "egp gp 0 gn 0 -1",
        f"vdn dn 0 {vds}",
        f"vdp dp 0 {-vds}",
        "",
    ]
    for device, spec, length, name in instances():
        drain, gate = ("dn", "gn") if spec["polarity"] > 0 else ("dp", "gp")
        lines.append(
            f"{name} {drain} {gate} 0 0 sky130_fd_pr__{device} l={length} w={WIDTH} nf=1 "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"
        )

    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
    saves = [vector(name, device, p) for device, _, _, name in instances() for p in PARAMETERS]
    lines.append("save " + " ".join(saves))
    lines.append(f"dc vgs {vgs_min} {VGS_MAX} {VGS_STEP}")
    for device, _, length, name in instances():
        data = f"{corner}_{name}.dat"
        lines.append(f"wrdata {data} " + " ".join(vector(name, device, p) for p in PARAMETERS))
    lines += ["quit", ".endc", ".end", ""]

    deck = BUILD / f"sweep_{corner}.spice"
    deck.write_text("\n".join(lines))
    return deck


def run_deck(deck):
    log = deck.with_suffix(".log")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", "-o", log.name, deck.name],
        cwd=BUILD, env=environment, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT,
    )
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck.name} (exit {result.returncode}), see {log}")
    return deck


def read_data(path):
    if not path.is_file():
        raise RuntimeError(f"missing ngspice output {path}")
    rows = np.loadtxt(path, skiprows=1, ndmin=2)
    if rows.shape[1] != len(PARAMETERS) + 1:
        raise RuntimeError(f"{path}: expected {len(PARAMETERS) + 1} columns, got {rows.shape[1]}")
    return rows


def write_tables(corner, vds):
    written = []
    for device, spec, length, name in instances():
        rows = read_data(BUILD / f"{corner}_{name}.dat")
        vgs = rows[:, 0]
        values = dict(zip(PARAMETERS, rows[:, 1:].T))
        keep = vgs >= spec["vgs_min"] - 1e-9
        expected = round((VGS_MAX - spec["vgs_min"]) / VGS_STEP) + 1
        if keep.sum() != expected:
            raise RuntimeError(f"{corner} {device} L={length}: {keep.sum()} points, expected {expected}")

        # bsim4 gives pmos vth and vdsat as magnitudes, and the native vth can be negative,
        # so vth is not folded with abs()
        current = np.abs(values["id"])
        gm = np.abs(values["gm"])
        gds = np.abs(values["gds"])
        cgg = values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"]
        vth = values["vth"]
        table = np.column_stack([
            vgs,
            np.full_like(vgs, vds),
            current,
            gm,
            gds,
            cgg,
            gm / current,
            gm / (2 * math.pi * cgg),
            gm / gds,
            current / WIDTH * 1e6,
            np.abs(values["vdsat"]),
            vth,
            vgs - vth,
        ])[keep]

        path = table_path(device, corner, length)
        with path.open("w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(COLUMNS)
            writer.writerows([[f"{x:.6g}" for x in row] for row in table])
        written.append(path)
    return written


def crossing(x, y, level):
    # first upward crossing of level by y, linear in x
    above = np.nonzero(y >= level)[0]
    if len(above) == 0 or above[0] == 0:
        return float("nan")
    i = above[0]
    return float(x[i - 1] + (level - y[i - 1]) * (x[i] - x[i - 1]) / (y[i] - y[i - 1]))


def load(path):
    with path.open() as handle:
        reader = csv.reader(handle)
        header = next(reader)
        data = np.array([[float(x) for x in row] for row in reader])
    return {name: data[:, i] for i, name in enumerate(header)}


def summary():
    lines = [
        "device            corner  vgs@1uA/um (L=1, Lmin)  K' (uA/V^2, L=1)  "
        "vgs-2id/gm (L=1)  J@vdsat=0.4 (uA/um)  J@vov=0.4 (uA/um)"
    ]
    for device, spec in DEVICES.items():
        for corner in CORNERS:
            at_one = load(table_path(device, corner, 1))
            at_min = load(table_path(device, corner, spec["lengths"][0]))
            vgs = at_one["vgs_v"]
            density = at_one["id_w_ua_per_um"]
            threshold = crossing(vgs, np.log(density), 0.0)
            threshold_min = crossing(at_min["vgs_v"], np.log(at_min["id_w_ua_per_um"]), 0.0)

            # k' from gm^2/(2 id) at gm/id = 5 /V (0.4 V effective overdrive), because mobility
            # degradation makes the steepest slope of sqrt(id) overstate it, most for the native device
            ratio = at_one["gm_id_per_v"]
            falling = np.nonzero(np.diff(ratio) >= 0)[0]
            start = falling[-1] + 1 if len(falling) else 0
            vgs_k = float(np.interp(-5.0, -ratio[start:], vgs[start:]))
            gm = float(np.interp(vgs_k, vgs, at_one["gm_s"]))
            current = float(np.interp(vgs_k, vgs, at_one["id_a"]))
            k_prime = gm**2 / (2 * current) * 1.0 / WIDTH * 1e6
            extrapolated = vgs_k - 2 * current / gm

            at_vdsat = math.exp(crossing(np.log(density), at_one["vdsat_v"], 0.4))
            at_vov = math.exp(crossing(np.log(density), at_one["vov_v"], 0.4))
            figures = [threshold, threshold_min, k_prime, extrapolated, at_vdsat, at_vov]
            if not all(math.isfinite(x) for x in figures):
                raise RuntimeError(f"{device} {corner}: a summary figure is outside the sweep")
            lines.append(
                f"{device:17s} {corner:6s}  {threshold:6.3f}  {threshold_min:6.3f}"
                f"          {k_prime:8.1f}          {extrapolated:6.3f}"
                f"         {at_vdsat:8.2f}             {at_vov:8.2f}"
            )
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="gm/id tables for the project's transistors")
    parser.add_argument("--vds", type=float, default=1.0, help="drain-source bias magnitude (V)")
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2])
    arguments = parser.parse_args()

    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    for stale in list(BUILD.glob("*.dat")) + list(BUILD.glob("*.csv")):
        stale.unlink()

    start = time.monotonic()
    decks = [write_deck(corner, arguments.vds) for corner in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        for deck in pool.map(run_deck, decks):
            print(f"ran {deck.relative_to(ROOT)}")

    count = 0
    for corner in CORNERS:
        count += len(write_tables(corner, arguments.vds))
    text = summary()
    (BUILD / "summary.txt").write_text(text + "\n")
    print(text)
    print(f"{count} tables in {BUILD.relative_to(ROOT)}, {time.monotonic() - start:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as error:
        sys.exit(f"sweep.py: {error}")
