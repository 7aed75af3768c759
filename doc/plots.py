"""Draws the datasheet's curves from the last signoff run of signoff/eupra.toml."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import channel  # noqa: E402

RUN = ROOT / "build/signoff/eupra"
CORNERS = ["tt", "ss_cold", "ss_hot", "ss_hot_rc", "ff_cold"]
COLOURS = dict(zip(CORNERS, ["black", "tab:blue", "tab:red", "tab:orange", "tab:green"]))
ZERO_IF_HZ = 1e5


def read_csv(path):
    if not path.exists():
        sys.exit("plots: %s is missing; run `make signoff` first" % path)
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit("plots: %s is empty" % path)
    try:
        return [{key: float(value) for key, value in row.items()} for row in rows]
    except (TypeError, ValueError) as error:
        sys.exit("plots: %s is garbled: %s" % (path, error))


def row_values(run, row):
    values = {}
    for entry in csv.DictReader((run / "spec/values.csv").open()):
        if entry["row"] == row:
            values[entry["where"].split()[0]] = float(entry["value"])
    return values


def gain_against_if(run, out):
    zero_if = row_values(run, "conversion_gain")
    at_5mhz = row_values(run, "conversion_gain_5mhz")
    running = row_values(run, "gain_5mhz_lo_running")
    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    for corner in CORNERS:
        curve = read_csv(run / "spec/model" / corner / "model_if.csv")
        colour = COLOURS[corner]
        axes.semilogx([r["f_hz"] for r in curve], [r["cg_db"] for r in curve], color=colour,
                      label=corner)
        if corner in zero_if:
            axes.plot([ZERO_IF_HZ], [zero_if[corner]], "o", color=colour)
        if corner in at_5mhz:
            axes.plot([5e6], [at_5mhz[corner]], "s", color=colour)
    if "tt" in running:
        axes.plot([5e6], [running["tt"]], "x", color="black", markersize=8)
    axes.set_xlabel("IF (Hz)")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title("model (lines), zero IF (o), 5 MHz held (s), LO running (x)", fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


def offset_against_trim(run, out):
    figure, (by_code, by_temperature) = plt.subplots(1, 2, figsize=(6, 3), dpi=100)
    table = read_csv(run / "spec/model/tt/model_offset.csv")
    codes = list(range(32))
    for row, style in zip(table, ["--", "-", ":"]):
        by_code.plot(codes, [channel.offset(code, row["dac_step_mv"], row["half_scale_mv"])
                             for code in codes], style, color="black",
                     label="%g C" % row["temp_c"])
    by_code.set_xlabel("trim code")
    by_code.set_ylabel("output offset (mV)")
    by_code.set_title("tt, no mismatch", fontsize=8)
    by_code.grid(True, alpha=0.3)
    by_code.legend(fontsize=7)
    for corner in CORNERS:
        rows = read_csv(run / "spec/model" / corner / "model_offset.csv")
        by_temperature.plot([r["temp_c"] for r in rows], [r["dac_step_mv"] for r in rows], "o-",
                            color=COLOURS[corner], label=corner)
    by_temperature.set_xlabel("temperature (C)")
    by_temperature.set_ylabel("trim step (mV)")
    by_temperature.set_title("step against temperature", fontsize=8)
    by_temperature.grid(True, alpha=0.3)
    by_temperature.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(out)


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else RUN
    gain_against_if(run, ROOT / "doc/gain_if.png")
    offset_against_trim(run, ROOT / "doc/offset_trim.png")


if __name__ == "__main__":
    main()
