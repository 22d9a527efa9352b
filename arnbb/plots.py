"""Datasheet plots from bench waveforms"""

import sys
from pathlib import Path

from arnbb import steps


def system_plot(data, picture):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    table = steps.read_table(data)
    time = table["time"] * 1e6
    figure, (voltages, flags) = pyplot.subplots(2, 1, sharex=True, figsize=(7, 4.2), height_ratios=(3, 1))
    voltages.plot(time, table["v(vcmd)"], label="VCMD")
    voltages.plot(time, table["v(vsns)"], label="VSNS")
    voltages.set_ylabel("V")
    voltages.legend(loc="upper right")
    voltages.grid(alpha=0.3)
    flags.plot(time, table["v(up)"], label="UP")
    flags.plot(time, table["v(dn)"], label="DN")
    flags.set_ylabel("V")
    flags.set_xlabel("time (us)")
    flags.legend(loc="upper right")
    flags.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)
    print(f"wrote {picture}")


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m arnbb.plots SYSTEM.dat PICTURE.png", file=sys.stderr)
        return 2
    try:
        system_plot(Path(argv[0]), Path(argv[1]))
    except steps.BadWaveform as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
