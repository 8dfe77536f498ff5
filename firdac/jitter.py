"""SNDR against white clock jitter for the FIR loop and its NRZ counterpart, on the model."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from firdac import model
from firdac import png
from firdac.measure import MeasurementError

JITTER_NS = (0.0, 0.5, 1.0, 1.5, 2.0, 3.0)
COLUMNS = ("jitter_ns", "fir_db", "nrz_db")


def sweep(params, points_ns=JITTER_NS, seeds=model.SEEDS):
    rows = []
    for jitter_ns in points_ns:
        fir = model.sndr_db(params, jitter_s=jitter_ns * 1e-9, seeds=seeds)
        nrz = model.sndr_db(params, jitter_s=jitter_ns * 1e-9, seeds=seeds, loop="nrz")
        rows.append((float(jitter_ns), fir, nrz))
    return rows


def penalty_at(rows, jitter_ns=1.0):
    for point, fir, nrz in rows:
        if point == jitter_ns:
            return fir - nrz
    raise MeasurementError(f"the sweep has no point at {jitter_ns} ns")


def write_csv(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{value:.3f}" for value in row])


def read_csv(path):
    with Path(path).open(newline="") as stream:
        reader = csv.reader(stream)
        if tuple(next(reader, ())) != COLUMNS:
            raise MeasurementError(f"{path}: expected the columns {', '.join(COLUMNS)}")
        return [tuple(float(value) for value in row) for row in reader]


def plot(rows, path, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    jitter, fir, nrz = np.array(rows).T
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=120)
    axes.plot(jitter, fir, "o-", label="12-tap FIR DAC loop")
    axes.plot(jitter, nrz, "s-", label="NRZ DAC loop, same NTF")
    axes.set_xlabel("rms clock jitter (ns)")
    axes.set_ylabel("SNDR at -3 dBFS (dB)")
    axes.grid(True, alpha=0.4)
    axes.legend(loc="lower left", fontsize=8)
    png.save(plt, figure, path, note=f"make jitter (python3 -m firdac.jitter), {source}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--params", help="parameter file, 'name = value' lines")
    source.add_argument("--ideal", action="store_true", help="the ideal loop of the loop script")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--csv", default=str(model.BUILD / "jitter.csv"), help="CSV of the points")
    args = parser.parse_args(argv)
    try:
        params = model.ideal_params() if args.ideal else model.read_params(args.params)
        rows = sweep(params)
        penalty = penalty_at(rows)
    except (MeasurementError, model.ModelError, ValueError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1

    print("jitter_ns  fir_db  nrz_db")
    for jitter_ns, fir, nrz in rows:
        print(f"{jitter_ns:9.1f}  {fir:6.2f}  {nrz:6.2f}")
    print(f"nrz_penalty_1ns_db = {penalty:.2f}")
    write_csv(rows, args.csv)
    plot(rows, args.out, "ideal loop" if args.ideal else f"parameters {Path(args.params).name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
