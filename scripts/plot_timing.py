#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_timing.py   timing diagram of the datasheet
# ------------------------------------------------------------------------------
"""Draws doc/timing.png from the datasheet's timing: a write, a read, sleep
and wake, and the first read after wake. A drawing of the rules, not a
simulated waveform.

    build/venv/bin/python scripts/plot_timing.py
"""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 10.0
EDGE = 0.2
WAKE = 20.0
ACCESS = 3.8
SLEEP_AT = 25.0
WAKE_AT = 45.0
FIRST = WAKE_AT + WAKE


def wave(events, start, end):
    """Times and levels of a logic wave with finite edges."""
    times, levels = [start], [events[0][1]]
    for time, level in events[1:]:
        times += [time, time + EDGE]
        levels += [levels[-1], level]
    times.append(end)
    levels.append(levels[-1])
    return times, levels


def main():
    end = FIRST + 2 * PERIOD
    clock = [(0, 0)]
    for edge in (5.0, 15.0):
        clock += [(edge, 1), (edge + PERIOD / 2, 0)]
    for edge in (FIRST, FIRST + PERIOD):
        clock += [(edge, 1), (edge + PERIOD / 2, 0)]
    signals = [
        ("clk", clock),
        ("we", [(0, 1), (10.0, 0), (20.0, 0)]),
        ("sleep", [(0, 0), (SLEEP_AT, 1), (WAKE_AT, 0)]),
    ]
    figure, axes = plt.subplots(figsize=(9, 3.6))
    base = 0
    for name, events in reversed(signals):
        times, levels = wave(events, 0, end)
        axes.plot(times, [base + 0.7 * level for level in levels], color="black", lw=1.2)
        axes.text(-2, base + 0.3, name, ha="right", va="center")
        base += 1.2

    # Buses
    for label, spans, row in (("a, d", [(0, 10, "write a, d"), (10, 20, "read a"),
                                        (FIRST - 5, FIRST + 5, "read a")], base),
                              ("q", [(15 + ACCESS, SLEEP_AT, "data"),
                                     (FIRST + ACCESS, end, "data")], base + 1.2)):
        for start, stop, text in spans:
            axes.fill_between([start + EDGE, stop - EDGE], row, row + 0.7, color="0.85")
            axes.plot([start, start + EDGE, stop - EDGE, stop, stop - EDGE, start + EDGE, start],
                      [row + 0.35, row + 0.7, row + 0.7, row + 0.35, row, row, row + 0.35],
                      color="black", lw=1.0)
            axes.text((start + stop) / 2, row + 0.35, text, ha="center", va="center", fontsize=8)
        axes.text(-2, row + 0.3, label, ha="right", va="center")
    axes.plot([SLEEP_AT, FIRST + ACCESS], [base + 1.2, base + 1.2], color="black", lw=1.2)
    axes.text((SLEEP_AT + FIRST) / 2, base + 1.45, "low from sleep to the next read", ha="center",
              fontsize=8)

    # Annotations
    top = base + 2.6
    for start, stop, text in ((15.0, 15.0 + ACCESS, "t_acc"), (WAKE_AT, FIRST, "t_wake 20 ns"),
                              (5.0, 15.0, "period 10 ns")):
        axes.annotate("", xy=(stop, top), xytext=(start, top),
                      arrowprops=dict(arrowstyle="<->", lw=0.8))
        axes.text((start + stop) / 2, top + 0.15, text, ha="center", fontsize=8)
    axes.axvspan(SLEEP_AT, WAKE_AT, color="0.95", zorder=0)
    axes.text((SLEEP_AT + WAKE_AT) / 2, -0.5, "sleep: no clock edges (drawn short)", ha="center",
              fontsize=8)
    axes.set_xlim(-8, end)
    axes.set_ylim(-0.9, top + 0.7)
    axes.set_yticks([])
    axes.set_xlabel("time (ns, sleep not to scale)")
    for side in ("left", "right", "top"):
        axes.spines[side].set_visible(False)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "timing.png", dpi=110)


if __name__ == "__main__":
    main()
