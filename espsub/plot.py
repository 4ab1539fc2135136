"""Plot of the sine bench: the input and the codes at their sampling instants."""

import sys

from .waveform import BITS, MeasurementError, conversions, read_table


def plot(source, target, title, vdd=1.2):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    table = read_table(source)
    found = conversions(table, vdd)
    lsb = 1.0 / 2 ** BITS
    figure, axes = pyplot.subplots(figsize=(7, 3.5), dpi=100)
    axes.plot(table["time"] * 1e6, table["v(signal)"] / lsb + 2 ** (BITS - 1) - 0.5, color="0.6", label="input (LSB)")
    axes.step([instant * 1e6 for instant, _ in found], [code for _, code in found], where="post", label="code")
    axes.plot([instant * 1e6 for instant, _ in found], [code for _, code in found], "o", markersize=3)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("code")
    axes.set_ylim(-2, 2 ** BITS + 1)
    axes.legend(loc="upper right")
    axes.set_title(title)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 -m espsub.plot SINE_TABLE PNG TITLE")
    try:
        plot(sys.argv[1], sys.argv[2], sys.argv[3])
    except MeasurementError as error:
        sys.exit(f"error: {error}")
