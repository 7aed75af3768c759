"""Linearity bench: the channel model's compression and intercept from the block runs at the
corner, with no channel transient."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402
import spicerun  # noqa: E402


def gain_curve(model, p1db):
    """Gain at the compression record's if against available power, from -50 dBm to 6 dB past
    the 1 dB point, as far as the block curves reach."""
    rolloff = model.gain_against_if(model_bench.F_RECORD) / model.conversion_gain()
    curve = []
    p = -50.0
    while p <= p1db + 6:
        try:
            curve.append((p, 20 * math.log10(model.gain_at(p) * rolloff)))
        except ValueError:
            break
        p += 0.5
    return curve


def main():
    env = spicerun.signoff_env()
    root = Path.cwd()
    folder = Path(env["SIGNOFF_DIR"])

    model = model_bench.build(model_bench.block_runs(env, root, folder, tone=True))
    try:
        p1db = model.compression_point()
        limits = model.block_compression()
        iip3 = model.intercept_point()
        curve = gain_curve(model, p1db)
        vi_change = model.vi_gain_change(p1db)
    except ValueError as error:
        raise spicerun.MeasurementError("model: %s" % error)

    with open(folder / "model_compression.csv", "w") as out:
        out.write("pin_dbm,cg_db\n")
        out.writelines("%.2f,%.4f\n" % row for row in curve)

    print("p1db_dbm = %.3f (model)" % p1db)
    print("iip3_dbm = %.3f (model)" % iip3)
    for block in ("vi", "tia"):
        if limits[block] is None:
            print("%s: no 1 dB compression within its curve" % block)
        else:
            print("p1db_%s_dbm = %.3f (model)" % (block, limits[block]))
    print("vi_gain_at_p1db_db = %.3f" % (20 * math.log10(vi_change)))
    model_bench.print_chain(model)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.MeasurementError, OSError) as error:
        print("linearity: %s" % error, file=sys.stderr)
        sys.exit(1)
