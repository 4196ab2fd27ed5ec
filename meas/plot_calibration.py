"""Plot of a calibration record: chain output and the seven codes"""
import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from meas import calibrate, wrdata  # noqa: E402


def plot(table, image):
    """Chain output and the seven codes of one calibrate record."""
    print(f"reading {table}", flush=True)
    columns = wrdata.read(table, required=["time", "xmajnull.outp", "xmajnull.outn", "vddd"])
    time = columns["time"] * 1e6
    high = float(columns["vddd"][-1])
    output = (columns["xmajnull.outp"] - columns["xmajnull.outn"]) * 1e3
    codes = calibrate.stage_codes(columns, slice(None), high, settled_only=False)

    # draw output above, codes below
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    top.plot(time, output, linewidth=0.8)
    top.set_ylabel("chain output (mV)")
    top.set_ylim(-300, 300)
    top.grid(True, alpha=0.3)
    for stage, code in enumerate(codes):
        bottom.step(time, code + 0.05 * stage, where="post", linewidth=0.8,
                    label="LNA" if stage == 0 else f"PGA{stage}")
    bottom.set_ylabel("trim code")
    bottom.set_xlabel("time (us)")
    bottom.legend(ncol=4, fontsize=7)
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()

    image.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(image, dpi=90)
    plt.close(figure)
    print(f"wrote {image}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", type=Path)
    parser.add_argument("image", type=Path)
    arguments = parser.parse_args()
    plot(arguments.table, arguments.image)


if __name__ == "__main__":
    try:
        main()
    except wrdata.MeasureError as error:
        raise SystemExit(f"plot_calibration: {error}")
