"""Eye opening, bit errors, wake and settling times from ngspice waveforms."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from gralux.stimulus import prbs7

PRBS7_PERIOD = 127


class MeasureError(ValueError):
    pass


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")
    names = lines[0]
    try:
        rows = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: value that is not a number")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise MeasureError(f"{path}: {names[0]} does not increase")
    return {name: rows[:, index] for index, name in enumerate(names)}


def _check_span(time, start, stop):
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"waveform covers {time[0]:.4g} to {time[-1]:.4g} s, needs {start:.4g} to {stop:.4g} s")


def eye(time, voltage, start, bits, period=1e-9, phases=50, pattern=None):
    """Vertical eye and bit errors over `bits` bit periods from `start`.

    The pattern (PRBS7 by default) is aligned by trying every rotation of its period, and the eye is
    the largest, over sampling phases, of the lowest one less the highest zero. Bits are sliced at zero.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    _check_span(time, start, start + bits * period)
    reference = np.array(pattern if pattern is not None else prbs7(PRBS7_PERIOD), dtype=bool)
    repeat = len(reference)
    alignments = [reference[(np.arange(bits) + shift) % repeat] for shift in range(repeat)]
    if any(sent.all() or not sent.any() for sent in alignments):
        raise MeasureError("pattern has no ones or no zeros in the window")
    best = None
    for phase in (np.arange(phases) + 0.5) / phases:
        samples = np.interp(start + (np.arange(bits) + phase) * period, time, voltage)
        for shift, sent in enumerate(alignments):
            opening = samples[sent].min() - samples[~sent].max()
            if best is None or opening > best[0]:
                errors = int(np.count_nonzero((samples > 0) != sent))
                best = (opening, errors, phase, shift)
    return {"eye": best[0], "errors": best[1], "phase": best[2], "shift": best[3]}


def wake_time(time, offset, enable, band=10e-3, until=None):
    """Time from enable until the offset last enters the band and stays in it to the end of the record."""
    time = np.asarray(time, dtype=float)
    offset = np.asarray(offset, dtype=float)
    _check_span(time, enable, until if until is not None else enable)
    outside = np.abs(offset) > band
    if outside[-1]:
        raise MeasureError(f"offset {offset[-1] * 1e3:.2f} mV at the end of the record is outside the band")
    if not outside[time >= enable].any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    # linear crossing between the last sample outside and the first inside
    t0, t1 = time[last], time[last + 1]
    v0, v1 = abs(offset[last]), abs(offset[last + 1])
    crossing = t0 + (v0 - band) / (v0 - v1) * (t1 - t0)
    return max(crossing - enable, 0.0)


def falling_edge(time, signal, level):
    below = np.nonzero((signal[:-1] >= level) & (signal[1:] < level))[0]
    if below.size == 0:
        raise MeasureError("no falling edge found")
    index = below[-1]
    return time[index] + (signal[index] - level) / (signal[index] - signal[index + 1]) * (time[index + 1] - time[index])


def rising_edge(time, signal, level, after):
    """First upward crossing of `level` after `after`, or None."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    above = np.nonzero((signal[:-1] < level) & (signal[1:] >= level) & (time[1:] > after))[0]
    if above.size == 0:
        return None
    index = above[0]
    return time[index] + (level - signal[index]) / (signal[index + 1] - signal[index]) * (time[index + 1] - time[index])


def late_light(time, offset, light, until, band=10e-3, restart=None, after=()):
    """Figures of a wake in the dark followed by light, with an optional restart edge.

    The settling time is counted from the light and, when a restart is given, also from the restart.
    It is None when the offset is still outside the band at the end of the record.
    """
    time = np.asarray(time, dtype=float)
    offset = np.asarray(offset, dtype=float)
    _check_span(time, light, until)
    if restart is not None and not light <= restart <= until:
        raise MeasureError(f"restart at {restart:.4g} s lies outside the light window")
    figures = {
        "dark_offset": window_mean(time, offset, light - 100e-9, light - 1e-9),
        "peak_offset": float(np.abs(offset[time >= light]).max()),
        "end_offset": float(offset[-1]),
        "settle_from_light": None,
        "settle_from_restart": None,
        "offsets": {},
    }
    if abs(offset[-1]) <= band:
        figures["settle_from_light"] = wake_time(time, offset, light, band, until)
        if restart is not None:
            figures["settle_from_restart"] = max(figures["settle_from_light"] - (restart - light), 0.0)
    for delay in after:
        if light + delay <= time[-1]:
            figures["offsets"][delay] = float(np.interp(light + delay, time, offset))
    return figures


def power_on(time, supply, qualifier, pull, clock=None, floor=0.2, flag=None):
    """Figures of a supply ramp: the qualifier's release and the pull pulses and clock edges around it.

    A signal is high above half the supply at that instant. Below `floor` volts of supply no gate
    switches, so no edge is counted there. The release is the qualifier's last rise. With `flag`, its
    level at the first pull after the release is read too.
    """
    time = np.asarray(time, dtype=float)
    supply = np.asarray(supply, dtype=float)
    live = supply > floor

    def rises(signal):
        high = (np.asarray(signal, dtype=float) > supply / 2) & live
        return np.nonzero(~high[:-1] & high[1:])[0] + 1

    released = rises(qualifier)
    if released.size == 0:
        raise MeasureError("the qualifier never rises")
    release = released[-1]
    pulls = rises(pull)
    after = pulls[pulls >= release]
    figures = {
        "qualifier_rises": int(released.size),
        "release_v": float(supply[release]),
        "pull_before": int(np.count_nonzero(pulls < release)),
        "pull_v": None,
        "pull_delay": None,
        "reset_clocks": None if clock is None else int(np.count_nonzero(rises(clock) < release)),
        "flag_at_pull": None,
    }
    if after.size:
        figures["pull_v"] = float(supply[after[0]])
        figures["pull_delay"] = float(time[after[0]] - time[release])
        if flag is not None:
            figures["flag_at_pull"] = int(float(flag[after[0]]) > supply[after[0]] / 2)
    return figures


def window_mean(time, values, start, stop):
    _check_span(time, start, stop)
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasureError(f"no samples from {start:.4g} to {stop:.4g} s")
    return float(values[inside].mean())


def gear_step(time, offset, edge, before=50e-9, after=(100e-9, 200e-9)):
    """Output step at the gear change: mean after the edge less mean just before it."""
    return window_mean(time, offset, edge + after[0], edge + after[1]) - window_mean(time, offset, edge - before, edge)


SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A number as a SPICE deck writes it (30u, 1.5meg, 2e-6), for times that a bench takes as parameters."""
    body = text.strip().lower()
    for suffix in sorted(SPICE_SCALE, key=len, reverse=True):
        if body.endswith(suffix):
            try:
                return float(body[: -len(suffix)]) * SPICE_SCALE[suffix]
            except ValueError:
                break
    try:
        return float(body)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None


def _waveform(args):
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR", "."))
    return read_wrdata(folder / args.file)


def _print_late(time, differential, columns, args):
    # logic threshold at half the highest logic level, so a restart input held low finds no edge
    restart = None
    if "restart" in columns:
        high = max(float(columns[name].max()) for name in ("restart", "wide", "ready") if name in columns)
        restart = rising_edge(time, columns["restart"], high / 2, args.light)
    figures = late_light(time, differential, args.light, args.until, args.band, restart, args.after)
    print(f"dark_offset_mv = {figures['dark_offset'] * 1e3:.3f}")
    print(f"peak_offset_mv = {figures['peak_offset'] * 1e3:.3f}")
    if restart is not None:
        print(f"restart_us = {(restart - args.light) * 1e6:.4f}")
    for delay, value in figures["offsets"].items():
        name = f"{delay * 1e6:g}".replace(".", "p")
        print(f"offset_{name}us_mv = {value * 1e3:.3f}")
    print(f"end_offset_mv = {figures['end_offset'] * 1e3:.3f}")
    print(f"settled = {0 if figures['settle_from_light'] is None else 1}")
    if figures["settle_from_light"] is not None:
        print(f"settle_us = {figures['settle_from_light'] * 1e6:.4f}")
    if figures["settle_from_restart"] is not None:
        print(f"settle_after_restart_us = {figures['settle_from_restart'] * 1e6:.4f}")


def _print_power_on(time, columns, args):
    missing = [name for name in ("supply", "qualifier", "pull") if name not in columns]
    if missing:
        raise MeasureError(f"columns {', '.join(missing)} are needed")
    figures = power_on(time, columns["supply"], columns["qualifier"], columns["pull"], columns.get("clock"),
                       args.floor, columns.get("long"))
    print(f"qualifier_rises = {figures['qualifier_rises']}")
    if figures["reset_clocks"] is not None:
        print(f"reset_clocks = {figures['reset_clocks']}")
    print(f"release_v = {figures['release_v']:.4f}")
    print(f"pull_before = {figures['pull_before']}")
    if figures["pull_v"] is None:
        raise MeasureError("no pull pulse after the release")
    print(f"pull_v = {figures['pull_v']:.4f}")
    print(f"pull_delay_ns = {figures['pull_delay'] * 1e9:.2f}")
    if figures["flag_at_pull"] is not None:
        print(f"long_window = {figures['flag_at_pull']}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="folder of the waveform file (default: $SIGNOFF_DIR)")
    sub = parser.add_subparsers(dest="command", required=True)
    link = sub.add_parser("eye")
    link.add_argument("file")
    link.add_argument("--start", type=float, required=True)
    link.add_argument("--bits", type=int, default=254)
    link.add_argument("--period", type=float, default=1e-9)
    wake = sub.add_parser("wake")
    wake.add_argument("file")
    wake.add_argument("--enable", type=spice_number, required=True)
    record = wake.add_mutually_exclusive_group(required=True)
    record.add_argument("--until", type=spice_number, help="end of the record")
    record.add_argument("--span", type=spice_number, help="end of the record, counted from --enable")
    wake.add_argument("--band", type=float, default=10e-3)
    late = sub.add_parser("late")
    late.add_argument("file")
    late.add_argument("--light", type=float, required=True)
    late.add_argument("--until", type=float, required=True)
    late.add_argument("--band", type=float, default=10e-3)
    late.add_argument("--after", type=float, nargs="*", default=[])
    power = sub.add_parser("poweron")
    power.add_argument("file")
    power.add_argument("--floor", type=float, default=0.2)
    args = parser.parse_args(argv)

    try:
        columns = _waveform(args)
        time = columns["time"]
        if args.command == "poweron":
            _print_power_on(time, columns, args)
            return 0
        if "outp" not in columns or "outn" not in columns:
            raise MeasureError("columns outp and outn are needed")
        differential = columns["outp"] - columns["outn"]
        if args.command == "eye":
            result = eye(time, differential, args.start, args.bits, args.period)
            print(f"eye_mv = {result['eye'] * 1e3:.2f}")
            print(f"bit_errors = {result['errors']}")
        elif args.command == "late":
            _print_late(time, differential, columns, args)
        else:
            until = args.until if args.until is not None else args.enable + args.span
            print(f"wake_us = {wake_time(time, differential, args.enable, args.band, until) * 1e6:.4f}")
            if "wide" in columns:
                edge = falling_edge(time, columns["wide"], float(columns["wide"].max()) / 2)
                print(f"wide_fall_us = {edge * 1e6:.4f}")
                print(f"wide_offset_mv = {window_mean(time, differential, edge - 50e-9, edge) * 1e3:.3f}")
                print(f"gear_step_mv = {gear_step(time, differential, edge) * 1e3:.3f}")
    except (MeasureError, KeyError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
