"""Waveforms that ngspice writes with wrdata, and the measurements taken on them."""

from dataclasses import dataclass
from pathlib import Path


class WaveError(ValueError):
    pass


@dataclass
class Waves:
    time: list
    columns: dict                   # vector name: values

    def __getitem__(self, name):
        if name not in self.columns:
            raise WaveError(f"no vector {name} (have {', '.join(self.columns)})")
        return self.columns[name]


def read(path):
    """A wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"ngspice wrote no waveform file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two points")
    names = lines[0]
    if names[0] != "time":
        raise WaveError(f"{path}: first column is '{names[0]}', not time")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields for {len(names)} vectors")
        try:
            rows.append([float(value) for value in fields])
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number in '{' '.join(fields)}'") from None
    columns = {name: [row[k] for row in rows] for k, name in enumerate(names)}
    time = columns.pop("time")
    if any(b <= a for a, b in zip(time, time[1:])):
        raise WaveError(f"{path}: time does not increase")
    return Waves(time, {name.lower(): values for name, values in columns.items()})


def crossing(time, values, level, direction, after=None):
    """First time the waveform crosses level going up (rise) or down (fall), after a time."""
    if direction not in ("rise", "fall"):
        raise WaveError(f"direction '{direction}' is not rise or fall")
    for k in range(1, len(time)):
        if after is not None and time[k] < after:
            continue
        a, b = values[k - 1], values[k]
        if direction == "rise" and a < level <= b or direction == "fall" and a > level >= b:
            t = time[k - 1] + (level - a) * (time[k] - time[k - 1]) / (b - a)
            if after is None or t >= after:
                return t
    raise WaveError(f"the waveform never {'rises' if direction == 'rise' else 'falls'} "
                    f"through {level:.4g}" + (f" after {after:.4g} s" if after is not None else ""))


def integral(time, values, start=None, stop=None):
    """Trapezoid integral between two times (the whole waveform by default)."""
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"integration window {start:.4g} to {stop:.4g} s lies outside the waveform")
    total = 0.0
    for k in range(1, len(time)):
        t0, t1 = max(time[k - 1], start), min(time[k], stop)
        if t1 <= t0:
            continue
        span = time[k] - time[k - 1]
        v0 = values[k - 1] + (values[k] - values[k - 1]) * (t0 - time[k - 1]) / span
        v1 = values[k - 1] + (values[k] - values[k - 1]) * (t1 - time[k - 1]) / span
        total += (v0 + v1) / 2 * (t1 - t0)
    return total


def transition(waves, pin, output, in_edge, out_edge, vdd, thresholds):
    """Delay and output slew of one switching event, checked to be the edges asked for."""
    time = waves.time
    v_in, v_out = waves[f"v({pin.lower()})"], waves[f"v({output.lower()})"]
    start, end = (0.0, vdd) if out_edge == "rise" else (vdd, 0.0)
    settle = thresholds["settle"] * vdd
    if abs(v_out[0] - start) > settle:
        raise WaveError(f"{output} starts at {v_out[0]:.3g} V, not at the {out_edge} edge's start rail")
    if abs(v_out[-1] - end) > settle:
        raise WaveError(f"{output} ends at {v_out[-1]:.3g} V and has not settled at the {out_edge} edge's rail")
    if abs(v_in[-1] - (vdd if in_edge == "rise" else 0.0)) > settle:
        raise WaveError(f"{pin} ends at {v_in[-1]:.3g} V, not after a {in_edge} edge")
    t_in = crossing(time, v_in, thresholds["input"] * vdd, in_edge)
    t_out = crossing(time, v_out, thresholds["output"] * vdd, out_edge)
    low, high = thresholds["slew_low"] * vdd, thresholds["slew_high"] * vdd
    if out_edge == "rise":
        slew = crossing(time, v_out, high, "rise") - crossing(time, v_out, low, "rise")
    else:
        slew = crossing(time, v_out, low, "fall") - crossing(time, v_out, high, "fall")
    return {"t_in": t_in, "delay": t_out - t_in, "slew": slew}


def supply_energy(waves, supplies, vdd):
    """Energy the positive supplies deliver over the whole waveform (ngspice's source current is negative when it delivers)."""
    return -vdd * sum(integral(waves.time, waves[f"i({name.lower()})"]) for name in supplies)
