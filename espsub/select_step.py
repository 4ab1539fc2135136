"""Wrong codes and fine-step margin of the conversions that follow full-scale conversions of the other sign."""

from .codes import report, wrong_levels
from .waveform import run_post


def level_report(table, vdd, vrefp, vrefn):
    report(table, vdd, vrefp, vrefn, judge=wrong_levels)


if __name__ == "__main__":
    run_post("select_step.txt", level_report)
