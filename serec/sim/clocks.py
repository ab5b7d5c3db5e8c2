"""Power-clock waveforms from the rule table's `clocking` section, for every bench (and the SDC).

A waveform is given in fractions of the period T: 0 V until `offset`, then every period a ramp up
over `rise`, the peak held for `high`, a ramp down over `fall` and 0 V for the rest.
"""
from __future__ import annotations


def points(w: dict, period: float, stop: float, peak: float) -> list[tuple[float, float]]:
    """PWL (time, volts) of waveform `w` from 0 to `stop`."""
    T = period
    marks = [(0.0, 0.0)]
    i = 0
    while (w["offset"] + i) * T < stop:
        t0 = (w["offset"] + i) * T
        marks += [(t0, 0.0), (t0 + w["rise"] * T, peak), (t0 + (w["rise"] + w["high"]) * T, peak),
                  (t0 + (w["rise"] + w["high"] + w["fall"]) * T, 0.0)]
        i += 1
    out: list[tuple[float, float]] = []
    for t, v in marks:
        if out and t <= out[-1][0] + 1e-18:
            continue          # a corner shared by two segments
        if t > stop:
            (ta, va) = out[-1]
            if ta < stop:
                out.append((stop, va + (v - va) * (stop - ta) / (t - ta)))
            break
        out.append((t, v))
    return out


def value(w: dict, t: float, period: float, peak: float) -> float:
    """The waveform's voltage at time t."""
    pts = points(w, period, t + period, peak)
    for (ta, va), (tb, vb) in zip(pts, pts[1:]):
        if ta <= t <= tb:
            return va + (vb - va) * (t - ta) / (tb - ta)
    return 0.0


def peak_time(w: dict, cycle: int, period: float) -> float:
    """Middle of the peak of the clock's `cycle`-th period (0 is its first)."""
    return (w["offset"] + cycle + w["rise"] + w["high"] / 2) * period


def rise_time(w: dict, cycle: int, period: float) -> float:
    """Start of the ramp up of the clock's `cycle`-th period."""
    return (w["offset"] + cycle) * period


def transition(w: dict, period: float, slew: tuple[float, float]) -> float:
    """The clock's transition: its ramp up between the slew fractions of the peak."""
    return (slew[1] - slew[0]) * w["rise"] * period


def ascii_plot(clocking: dict[str, dict], cycles: int = 2, width: int = 64, height: int = 5) -> str:
    """The clocks over `cycles` periods as text, one panel per clock, time axis in periods."""
    lines = []
    cols = width
    for name, w in clocking.items():
        vs = [value(w, cycles * c / (cols - 1), 1.0, 1.0) for c in range(cols)]
        lines.append(f"{name}  (offset {w['offset']:g} T, rise {w['rise']:g}, high {w['high']:g}, fall {w['fall']:g})")
        for row in range(height - 1, -1, -1):
            lo, hi = row / height, (row + 1) / height
            s = "".join("*" if lo <= v < hi or (row == height - 1 and v >= hi) else " " for v in vs)
            lines.append(("1 |" if row == height - 1 else "0 |" if row == 0 else "  |") + s.rstrip())
        lines.append("  +" + "".join("|" if c % ((cols - 1) // (2 * cycles)) == 0 else "-" for c in range(cols)))
        lines.append("   " + "".join(f"{k / 2:<{(cols - 1) // (2 * cycles)}g}" for k in range(2 * cycles + 1)).rstrip() + "  T")
    return "\n".join(lines) + "\n"
