import argparse
import json
import sys
from pathlib import Path

import numpy as np

from . import model as equations
from .modelbench import load

AMPLITUDES_VPP = tuple(round(0.1 * step, 1) for step in range(1, 16))
SEED = 1


def model_file(folder, corner):
    """Where `signoff sim signoff/rx.toml model --corner C --out folder/C` leaves the model."""
    return Path(folder) / corner / "spec" / "model" / corner / "model.json"


def amplitude_sweep(result, seed=SEED):
    return [
        {"vpp": vpp, **equations.record_figures(equations.long_record(result, vpp / 2, seed=seed))}
        for vpp in AMPLITUDES_VPP
    ]


def corner_records(folder, corner, seed=SEED):
    result = load(model_file(folder, corner))
    record = equations.long_record(result, 0.5, seed=seed)
    np.save(Path(folder) / f"spectrum-{corner}.npy", record.values)
    spectrum = equations.record_figures(record)
    noise = equations.output_noise_rms(result)
    return {
        "sweep": amplitude_sweep(result, seed),
        "points": int(record.values.size),
        "periods": record.periods,
        "seed": seed,
        "thd_dbc": spectrum["thd_dbc"],
        "sfdr_db": spectrum["sfdr_db"],
        "noise_uv": noise * 1e6,
        "dr_db": equations.dynamic_range_db(noise),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m spurfree.records")
    parser.add_argument("folder", help="the folder of make model's runs, one folder a corner")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    arguments = parser.parse_args(argv)

    try:
        records = {corner: corner_records(arguments.folder, corner) for corner in arguments.corners}
    except (OSError, KeyError, ValueError) as error:
        print(f"spurfree.records: {error}", file=sys.stderr)
        return 1
    (Path(arguments.folder) / "records.json").write_text(json.dumps(records, indent=1))

    for corner, record in records.items():
        print(
            f"{corner}: thd {record['thd_dbc']:.2f} dBc, sfdr {record['sfdr_db']:.2f} dB, "
            f"dr {record['dr_db']:.2f} dB over {record['points']} points"
        )
        for row in record["sweep"]:
            print(
                f"  {row['vpp']:.1f} Vpp: thd {row['thd_dbc']:.2f}, hd2 {row['hd2_dbc']:.2f}, "
                f"hd3 {row['hd3_dbc']:.2f} dBc"
            )
    return 0


if __name__ == "__main__":
    sys.exit(main())
