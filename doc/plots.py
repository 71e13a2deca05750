# ----------------------------------------------------------------------------
# plots.py  Datasheet curves from the model and sign-off
# ----------------------------------------------------------------------------
import argparse
import csv
import os
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.0, 3.6)
DPI = 100


class PlotError(Exception):
    pass


def read_rows(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise PlotError(f"{path}: no rows")
    return rows


def number(text, path):
    try:
        return float(text)
    except (TypeError, ValueError):
        raise PlotError(f"{path}: '{text}' is not a number") from None


# ---------------------------------------------------------------- power sweep

def plot_power_sweep(path, out):
    rows = read_rows(path)
    figure, (left, right) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.6, SIZE[1]), dpi=DPI)
    for corner in CORNERS:
        points = [row for row in rows if row["corner"] == corner and float(row["vout_v"]) == 1.0]
        points = [row for row in points if row["status"] == "ok"]
        if not points:
            continue
        points.sort(key=lambda row: float(row["pin_dbm"]))
        pin = [number(row["pin_dbm"], path) for row in points]
        iout = [number(row["iout_ua"], path) for row in points]
        eff = [number(row["eff_pct"], path) for row in points]
        # A negative current (reverse leakage at low power) has no place on
        # the log axis, and the efficiency panel shows it
        positive = [(power, value) for power, value in zip(pin, iout) if value > 0]
        left.semilogy([power for power, _ in positive], [value for _, value in positive],
                      color=COLOURS[corner], label=corner)
        right.plot(pin, eff, color=COLOURS[corner], label=corner)
    if not left.lines:
        raise PlotError(f"{path}: no point into 1.0 V")
    left.axhline(1.0, color="grey", linewidth=0.8, linestyle=":")
    left.set_xlabel("Input power (dBm)")
    left.set_ylabel("Output current into 1.0 V (uA)")
    right.set_xlabel("Input power (dBm)")
    right.set_ylabel("Efficiency (%)")
    for axes in (left, right):
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend(fontsize=8)
    figure.suptitle("Model, extracted core tables", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


# ---------------------------------------------------------------- charge-up

def plot_charge_up(path, out):
    rows = read_rows(path)
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        for pin, style in ((-10, "-"), (-14, "--")):
            points = [row for row in rows
                      if row["corner"] == corner and float(row["pin_dbm"]) == pin
                      and row["t_pg_us_model"] != "never"
                      and not row["t_pg_us_model"].startswith("failed")]
            if not points:
                continue
            points.sort(key=lambda row: float(row["storage_pf"]))
            storage = [number(row["storage_pf"], path) for row in points]
            time = [number(row["t_pg_us_model"], path) for row in points]
            axes.loglog(storage, time, style, color=COLOURS[corner], label=f"{corner}, {pin} dBm")
    if not axes.lines:
        raise PlotError(f"{path}: no charge-up time")
    axes.set_xlabel("Storage capacitance (pF)")
    axes.set_ylabel("Time from 0 V to power-good (us)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    axes.set_title("Model, settled gate rails", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


# ---------------------------------------------------------------- threshold

def plot_threshold(path, out):
    rows = read_rows(path)
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        values = [number(row["value"], path) for row in rows
                  if row["row"] == "vrise_mc" and row["where"].split()[0] == corner]
        if not values:
            raise PlotError(f"{path}: no vrise_mc sample at {corner}")
        axes.hist(values, bins=12, alpha=0.5, color=COLOURS[corner],
                  label=f"{corner}, {len(values)} samples")
    for limit in (0.98, 1.22):
        axes.axvline(limit, color="black", linewidth=0.8, linestyle=":")
    axes.set_xlabel("Rising threshold (V)")
    axes.set_ylabel("Samples")
    axes.legend(fontsize=8)
    axes.set_title("Schematic, mismatch samples of ramp_slow", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


# ---------------------------------------------------------------- layout

def plot_layout(gds, out):
    import klayout.lay as lay

    gds = pathlib.Path(gds)
    if not gds.is_file():
        raise PlotError(f"{gds}: missing")
    properties = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not properties.is_file():
        raise PlotError(f"{properties}: missing")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds))
    view.load_layer_props(str(properties))
    view.max_hier()
    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox()
    width = 520
    height = int(round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(str(out), width, height)


# ---------------------------------------------------------------- main

def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves")
    parser.add_argument("--model", default="build/model")
    parser.add_argument("--values", default="build/signoff/aleth/spec/values.csv")
    parser.add_argument("--gds", default="build/layout/rect_core.gds")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)

    out = pathlib.Path(args.out)
    model = pathlib.Path(args.model)
    try:
        plot_power_sweep(model / "power_sweep.csv", out / "power_sweep.png")
        plot_charge_up(model / "charge_up.csv", out / "charge_up.png")
        plot_threshold(args.values, out / "vrise_mc.png")
        plot_layout(args.gds, out / "rect_core_layout.png")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for name in ("power_sweep", "charge_up", "vrise_mc", "rect_core_layout"):
        print(f"plots: {out / (name + '.png')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
