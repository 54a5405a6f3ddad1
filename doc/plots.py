# Makes the datasheet's plots from one sign-off run of signoff/corcdc.toml:
#   .venv/bin/python doc/plots.py build/signoff/corcdc doc
# The PNGs are generated files, committed with this script.
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("typ", "slow_cold", "fast_hot")
SENSORS_PF = {"1pf": 1.0, "2p5pf": 2.5, "4pf": 4.0, "7pf": 7.0, "10pf": 10.0}
C_NOM_PF = 2.0
STYLE = {"figure.figsize": (5.0, 3.4), "figure.dpi": 110, "font.size": 9}


def fail(message):
    sys.exit(f"plots: {message}")


def linearity_ratios(run, corner):
    log = run / "spec" / "linearity" / corner / "command.log"
    if not log.is_file():
        fail(f"{log} is missing")
    ratios = {}
    for name, value in re.findall(r"^ratio_(\w+) = ([-\d.eE+]+)$", log.read_text(), re.MULTILINE):
        if name in SENSORS_PF:
            ratios[SENSORS_PF[name]] = float(value)
    if len(ratios) != len(SENSORS_PF):
        fail(f"{log} gives {len(ratios)} of {len(SENSORS_PF)} ratios")
    return sorted(ratios.items())


def ratio_errors(run):
    table = run / "spec" / "values.csv"
    if not table.is_file():
        fail(f"{table} is missing")
    points = {}
    with table.open() as handle:
        for row in csv.DictReader(handle):
            if row["row"] != "ratio_error":
                continue
            where = re.fullmatch(r"(\w+) temp=([\d.]+) vdd=([\d.]+)", row["where"])
            if where is None:
                fail(f"unparsed place {row['where']!r} in {table}")
            corner, temp, vdd = where.group(1), float(where.group(2)), float(where.group(3))
            points.setdefault(corner, []).append((vdd, temp, float(row["value"])))
    if sorted(points) != sorted(CORNERS) or any(len(values) != 4 for values in points.values()):
        fail(f"{table} does not hold four ratio_error points at each corner")
    return points


def transfer(run, folder):
    figure, axes = plt.subplots()
    for corner in CORNERS:
        sensors, ratios = zip(*linearity_ratios(run, corner))
        axes.plot(sensors, [128 * ratio for ratio in ratios], "o-", label=f"{corner}, code 16")
    ideal = [1.0, 10.0]
    axes.plot(ideal, [128 * c / C_NOM_PF for c in ideal], "k:", label="128 C / 2 pF")
    axes.set_xlabel("sensor capacitance (pF)")
    axes.set_ylabel("128 f_ref / f_sns (counts)")
    axes.set_title("Transfer before trim, extracted core")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(folder / "transfer.png")
    plt.close(figure)


def errors(run, folder):
    figure, axes = plt.subplots()
    points = ratio_errors(run)
    for group, corner in enumerate(CORNERS):
        for place, (vdd, temp, value) in enumerate(sorted(points[corner])):
            axes.bar(group * 5 + place, value, color=f"C{group}", hatch="//" if vdd > 1.0 else "")
            axes.text(group * 5 + place, value + 0.03, f"{temp:g}", ha="center", fontsize=7)
    axes.axhline(1.5, color="k", linestyle=":", label="limit, 1.5 % FS")
    axes.set_xticks([group * 5 + 1.5 for group in range(len(CORNERS))], CORNERS)
    axes.set_ylabel("worst of 1, 4 and 10 pF (% FS)")
    axes.set_title("Ratio error after one-point trim, extracted core")
    axes.set_xlabel("plain 0.9 V, hatched 1.3 V, temperature in C above each bar", fontsize=7)
    axes.set_ylim(0, 1.8)
    axes.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(folder / "ratio_error.png")
    plt.close(figure)


if len(sys.argv) != 3:
    fail("usage: plots.py RUN_FOLDER OUTPUT_FOLDER")
run, folder = Path(sys.argv[1]), Path(sys.argv[2])
plt.rcParams.update(STYLE)
transfer(run, folder)
errors(run, folder)
