"""Datasheet curves from the sign-off run's values and one strike run of the extracted cell."""

import argparse
import csv
import os
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
CORNERS = ["tt", "ss", "ff", "sf", "fs"]


def read_values(path):
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise SystemExit(f"{path}: not a values table")
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError:
                raise SystemExit(f"{path}: row {record['row']} at {record['where']} has no number")
            rows.setdefault(record["row"], []).append((record["where"], value))
    return rows


def need(rows, name):
    if name not in rows or not rows[name]:
        raise SystemExit(f"values table has no row {name}")
    return rows[name]


def samples(rows, name):
    by_corner = {corner: [] for corner in CORNERS}
    for where, value in need(rows, name):
        match = re.fullmatch(r"(\w+) sample (\d+)", where)
        if match and match.group(1) in by_corner:
            by_corner[match.group(1)].append((int(match.group(2)), value))
    for corner, values in by_corner.items():
        if not values:
            raise SystemExit(f"row {name} has no sample at {corner}")
        values.sort()
    return by_corner


def plot_access(rows, out):
    points = []
    for where, value in need(rows, "read_access"):
        match = re.fullmatch(r"ss temp=(-?\d+)", where)
        if not match:
            raise SystemExit(f"read_access at '{where}' is not a slow-corner temperature")
        points.append((f"ss, {match.group(1)} C", value))
    for where, value in need(rows, "read_access_typical"):
        points.append((f"{where}, 27 C", value))
    points.sort(key=lambda point: point[1])
    figure, axis = plt.subplots(figsize=(5, 2.6), dpi=100)
    axis.barh([label for label, _ in points], [value for _, value in points], color="#4a7ab5")
    axis.axvline(4.0, color="#b5443a", linestyle="--", label="limit 4 ns")
    for index, (_, value) in enumerate(points):
        axis.text(value + 0.05, index, f"{value:.2f}", va="center", fontsize=8)
    axis.set_xlabel("clock to dout, read (ns)")
    axis.set_xlim(0, 4.5)
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def plot_offset(rows, out):
    before = samples(rows, "offset_untrimmed")
    after = samples(rows, "offset_trimmed")
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    for index, corner in enumerate(CORNERS):
        untrimmed = [value for _, value in before[corner]]
        trimmed = [value for _, value in after[corner]]
        axis.scatter([index - 0.12] * len(untrimmed), untrimmed, s=10, color="#8c8c8c",
                     label="before trim" if index == 0 else None)
        axis.scatter([index + 0.12] * len(trimmed), trimmed, s=10, color="#4a7ab5",
                     label="after trim (magnitude)" if index == 0 else None)
    axis.axhline(4.0, color="#b5443a", linestyle="--", linewidth=1, label="limit 4 mV")
    axis.axhline(-4.0, color="#b5443a", linestyle="--", linewidth=1)
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("offset (mV)")
    axis.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def run_strike(cell_netlist, work):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("PDK_ROOT is not set")
    models = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice")
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\n")
        for name in ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]:
            handle.write(f"osdi {os.path.join(models, 'osdi', name)}\n")
    with open(os.path.join(HERE, "strike.sp")) as handle:
        body = handle.read().split("\n", 1)[1]
    deck = os.path.join(work, "strike.sp")
    with open(deck, "w") as handle:
        handle.write("* strike on q, extracted cell, tt\n")
        handle.write(f".lib {os.path.join(models, 'models', 'cornerMOSlv.lib')} mos_tt\n")
        stdcell = os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
        handle.write(f".include {stdcell}\n.include {os.path.abspath(cell_netlist)}\n")
        handle.write(f".include {os.path.join(ROOT, 'benches', 'lib', 'strike.sp')}\n")
        handle.write(".temp 27\n.param vdd=1.2\n")
        handle.write(body)
    result = subprocess.run(["ngspice", "-b", "strike.sp"], cwd=work, capture_output=True, text=True,
                            env=dict(os.environ, HOME=work))
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small", log):
        raise SystemExit(f"strike run failed, see {work}:\n{log[-2000:]}")
    waves = []
    with open(os.path.join(work, "strike_waves.txt")) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) != 8:
                raise SystemExit("strike_waves.txt: a line without four traces")
            waves.append([float(fields[0])] + [float(fields[i]) for i in (1, 3, 5, 7)])
    if not waves:
        raise SystemExit("strike_waves.txt is empty")
    return waves


def plot_strike(waves, out):
    # the first half nanosecond settles the nodes that the initial condition leaves out
    waves = [row for row in waves if row[0] >= 0.5e-9] or waves
    times = [row[0] * 1e9 for row in waves]
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    for index, (name, color) in enumerate([("q", "#b5443a"), ("qn", "#4a7ab5"), ("vl", "#e0a030"), ("vr", "#5a9a5a")]):
        axis.plot(times, [row[index + 1] for row in waves], label=name, color=color, linewidth=1.2)
    axis.set_xlabel("time (ns), 50 fC on q at 1 ns")
    axis.set_ylabel("node voltage (V)")
    axis.legend(fontsize=8, ncol=4, loc="upper right")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    final = waves[-1]
    if not (final[1] < 0.12 and final[2] > 1.08 and final[3] > 1.08 and final[4] < 0.12):
        raise SystemExit(f"the struck cell did not return to its state: q qn vl vr = {final[1:]}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", default=os.path.join(ROOT, "build", "signoff", "meisa", "spec", "values.csv"))
    parser.add_argument("--cell", default=os.path.join(ROOT, "build", "signoff", "meisa", "netlists", "warh12t.spice"))
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "datasheet"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    options = parser.parse_args()
    rows = read_values(options.values)
    plot_access(rows, os.path.join(options.out, "datasheet_access.png"))
    plot_offset(rows, os.path.join(options.out, "datasheet_offset.png"))
    plot_strike(run_strike(options.cell, options.work), os.path.join(options.out, "datasheet_strike.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
