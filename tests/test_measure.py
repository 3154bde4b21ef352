import numpy as np
import pytest

from gralux.measure import (MeasureError, eye, falling_edge, gear_step, late_light, main, power_on,
                            read_wrdata, rising_edge, spice_number, wake_time)
from gralux.stimulus import prbs7

PERIOD = 1e-9


def nrz(bits, amplitude, delay=0.3e-9, rise=0.2e-9, step=10e-12, offset=0.0):
    """Differential NRZ waveform with linear edges, one extra bit period of record after the last bit."""
    time = np.arange(0, (len(bits) + 2) * PERIOD, step)
    levels = np.where(np.array(bits, dtype=bool), amplitude, -amplitude)
    edges = np.arange(len(bits)) * PERIOD + delay
    voltage = np.interp(time, np.repeat(edges, 2) + np.tile([0, rise], len(bits)), np.repeat(levels, 2))
    return time, voltage + offset


def test_eye_of_clean_prbs7_is_twice_the_amplitude():
    bits = prbs7(400)
    time, voltage = nrz(bits, 0.15)
    result = eye(time, voltage, start=10 * PERIOD, bits=254)
    assert result["eye"] == pytest.approx(0.30, rel=0.02)
    assert result["errors"] == 0


def test_eye_shrinks_with_offset_and_slices_errors_past_it():
    bits = prbs7(400)
    time, voltage = nrz(bits, 0.10, offset=0.04)
    assert eye(time, voltage, 10 * PERIOD, 254)["eye"] == pytest.approx(0.20, rel=0.02)
    time, voltage = nrz(bits, 0.10, offset=0.12)
    result = eye(time, voltage, 10 * PERIOD, 254)
    assert result["errors"] > 50


def test_swapped_outputs_give_bit_errors():
    bits = prbs7(400)
    time, voltage = nrz(bits, 0.15)
    result = eye(time, -voltage, 10 * PERIOD, 254)
    assert result["errors"] > 0
    assert result["eye"] < 0.3


def test_one_low_bit_sets_the_eye_in_either_order():
    bits = prbs7(400)
    for weak_index in (40, 200):
        time, voltage = nrz(bits, 0.15)
        centre = 10 * PERIOD + (weak_index + 0.8) * PERIOD
        window = np.abs(time - centre) <= 0.5 * PERIOD
        voltage[window] *= 0.5
        assert eye(time, voltage, 10 * PERIOD, 254)["eye"] == pytest.approx(0.225, rel=0.05)


def test_truncated_waveform_fails():
    bits = prbs7(200)
    time, voltage = nrz(bits, 0.15)
    with pytest.raises(MeasureError):
        eye(time, voltage, 10 * PERIOD, 254)


def settling(tau, start=0.1e-6, size=0.3, stop=4e-6):
    time = np.linspace(0, stop, 4001)
    offset = np.where(time < start, size, size * np.exp(-(time - start) / tau))
    return time, offset


def test_wake_time_of_exponential():
    time, offset = settling(0.2e-6)
    expected = 0.1e-6 + 0.2e-6 * np.log(0.3 / 0.01)
    assert wake_time(time, offset, enable=0.0, until=4e-6) == pytest.approx(expected, rel=0.01)
    assert wake_time(time, -offset, enable=0.0, until=4e-6) == pytest.approx(expected, rel=0.01)


def test_wake_time_takes_the_last_entry_in_either_order():
    time = np.linspace(0, 4e-6, 4001)
    for first, second in ((0.5e-6, 1.5e-6), (1.5e-6, 0.5e-6)):
        offset = np.full_like(time, 0.002)
        offset[(time > first) & (time < first + 0.1e-6)] = 0.05
        offset[(time > second) & (time < second + 0.1e-6)] = -0.05
        assert wake_time(time, offset, enable=0.0, until=4e-6) == pytest.approx(1.6e-6, abs=5e-9)


def test_wake_time_fails_when_never_settled_or_cut_short():
    time, offset = settling(2e-6)
    with pytest.raises(MeasureError):
        wake_time(time, offset, enable=0.0, until=4e-6)
    time, offset = settling(0.2e-6, stop=2e-6)
    with pytest.raises(MeasureError):
        wake_time(time, offset, enable=0.0, until=4e-6)


def test_gear_step_sign_and_size():
    time = np.linspace(0, 2e-6, 20001)
    offset = np.where(time < 1.3e-6, 0.001, 0.004)
    wide = np.where(time < 1.3e-6, 1.8, 0.0)
    edge = falling_edge(time, wide, 0.9)
    assert edge == pytest.approx(1.3e-6, abs=1e-9)
    assert gear_step(time, offset, edge) == pytest.approx(0.003, rel=1e-6)
    assert gear_step(time, 0.005 - offset, edge) == pytest.approx(-0.003, rel=1e-6)


def write(path, text):
    path.write_text(text)
    return path


def test_reader_rejects_garbled_and_missing_files(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.dat")
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path / "garbled.dat", "time outp outn\n0 1 1\n1e-9 1 x\n2e-9 1 1\n"))
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path / "short.dat", "time outp outn\n0 1 1\n1e-9 1\n2e-9 1 1\n"))
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path / "backwards.dat", "time outp outn\n0 1 1\n2e-9 1 1\n1e-9 1 1\n"))


def test_command_prints_figures_and_fails_on_a_bad_file(tmp_path, capsys):
    bits = prbs7(400)
    time, voltage = nrz(bits, 0.15)
    rows = "\n".join(f"{t:.6e} {1.5 + v / 2:.6e} {1.5 - v / 2:.6e}" for t, v in zip(time, voltage))
    write(tmp_path / "link.dat", "time outp outn\n" + rows + "\n")
    assert main(["--dir", str(tmp_path), "eye", "link.dat", "--start", "1e-8"]) == 0
    printed = capsys.readouterr().out
    assert "bit_errors = 0" in printed
    assert float(printed.split("eye_mv = ")[1].split()[0]) == pytest.approx(300, rel=0.02)
    write(tmp_path / "bad.dat", "time outp outn\n0 1 nan\n1e-9 1 1\n2e-9 1 1\n")
    assert main(["--dir", str(tmp_path), "eye", "bad.dat", "--start", "0"]) == 1


def late_record(restart=None, tau=5e-6, light=2e-6, stop=30e-6, size=0.7):
    """Offset of 1 mV in the dark, a step at the light, then an exponential decay from the light or the restart."""
    time = np.arange(0, stop + 1e-12, 2e-9)
    start = light if restart is None else restart
    offset = np.where(time < light, 0.001, size)
    offset = np.where(time >= start, size * np.exp(-(time - start) / tau), offset)
    return time, offset


def test_rising_edge_after_a_time():
    time = np.linspace(0, 4e-6, 4001)
    pulse = np.where((time > 1.0e-6) & (time < 1.1e-6), 1.8, 0.0) + np.where(time > 3.0e-6, 1.8, 0.0)
    assert rising_edge(time, pulse, 0.9, after=0.0) == pytest.approx(1.0e-6, abs=1e-9)
    assert rising_edge(time, pulse, 0.9, after=2.0e-6) == pytest.approx(3.0e-6, abs=1e-9)
    assert rising_edge(time, 1.8 - pulse, 0.9, after=0.0) == pytest.approx(1.1e-6, abs=1e-9)
    assert rising_edge(time, np.zeros_like(time), 0.9, after=0.0) is None


def test_late_light_settles_from_the_light_in_either_sign():
    expected = 5e-6 * np.log(0.7 / 0.01)
    for sign in (1, -1):
        time, offset = late_record()
        figures = late_light(time, sign * offset, light=2e-6, until=30e-6, after=(1e-6, 10e-6))
        assert figures["settle_from_light"] == pytest.approx(expected, rel=0.005)
        assert figures["settle_from_restart"] is None
        assert figures["offsets"][1e-6] == pytest.approx(sign * 0.7 * np.exp(-0.2), rel=1e-3)
        assert figures["offsets"][10e-6] == pytest.approx(sign * 0.7 * np.exp(-2.0), rel=1e-3)
        assert figures["peak_offset"] == pytest.approx(0.7, rel=1e-3)
        assert figures["dark_offset"] == pytest.approx(sign * 0.001, rel=1e-3)


def test_late_light_counts_from_the_restart():
    time, offset = late_record(restart=3e-6, tau=0.2e-6)
    figures = late_light(time, offset, light=2e-6, until=30e-6, restart=3e-6)
    expected = 0.2e-6 * np.log(0.7 / 0.01)
    assert figures["settle_from_restart"] == pytest.approx(expected, rel=0.01)
    assert figures["settle_from_light"] == pytest.approx(expected + 1e-6, rel=0.01)


def test_late_light_without_settling_or_with_a_short_record():
    time, offset = late_record(tau=50e-6)
    figures = late_light(time, offset, light=2e-6, until=30e-6, after=(1e-6, 100e-6))
    assert figures["settle_from_light"] is None
    assert figures["end_offset"] == pytest.approx(0.7 * np.exp(-28e-6 / 50e-6), rel=1e-3)
    assert list(figures["offsets"]) == [1e-6]
    with pytest.raises(MeasureError):
        late_light(time, offset, light=2e-6, until=40e-6)
    with pytest.raises(MeasureError):
        late_light(time, offset, light=2e-6, until=30e-6, restart=1e-6)


def test_late_command_finds_the_restart_and_fails_on_a_bad_file(tmp_path, capsys):
    for restart in (3e-6, None):
        time, offset = late_record(restart=restart, tau=0.2e-6 if restart else 2e-6)
        pulse = np.where((time > 3e-6) & (time < 3.02e-6), 1.8, 0.0) if restart else np.zeros_like(time)
        wide = np.where(time < 1.3e-6, 1.8, 0.0)
        rows = "\n".join(f"{t:.9e} {1.5 + v / 2:.6e} {1.5 - v / 2:.6e} {w:.3f} {r:.3f}"
                         for t, v, w, r in zip(time, offset, wide, pulse))
        write(tmp_path / "late.dat", "time outp outn wide restart\n" + rows + "\n")
        assert main(["--dir", str(tmp_path), "late", "late.dat", "--light", "2e-6", "--until", "30e-6",
                     "--after", "1e-6", "0.5e-6"]) == 0
        printed = capsys.readouterr().out
        assert "settled = 1" in printed
        assert "offset_0p5us_mv = " in printed
        if restart:
            assert float(printed.split("restart_us = ")[1].split()[0]) == pytest.approx(1.0, abs=0.01)
            settle = float(printed.split("settle_after_restart_us = ")[1].split()[0])
            assert settle == pytest.approx(0.2 * np.log(0.7 / 0.01), rel=0.02)
        else:
            assert "restart_us" not in printed
            settle = float(printed.split("settle_us = ")[1].split()[0])
            assert settle == pytest.approx(2 * np.log(0.7 / 0.01), rel=0.02)
    write(tmp_path / "bad.dat", "time outp outn\n0 1 1\n1e-9 1 nan\n2e-9 1 1\n")
    assert main(["--dir", str(tmp_path), "late", "bad.dat", "--light", "0", "--until", "2e-9"]) == 1


def ramp_record(release=8e-6, pulls=(8.06e-6,), early=None, final=1.8):
    """Supply ramp to `final` in 10 us, a qualifier that rises at `release` and 100 ns pull pulses."""
    time = np.arange(0, 12e-6, 1e-9)
    supply = final * np.clip(time / 10e-6, 0, 1)
    qualifier = np.where(time >= release, supply, 0.0)
    if early is not None:
        qualifier = np.where((time >= early[0]) & (time < early[1]), supply, qualifier)
    pull = np.zeros_like(time)
    for start in pulls:
        pull = np.where((time >= start) & (time < start + 100e-9), supply, pull)
    return time, supply, qualifier, pull


def test_power_on_reads_the_release_and_the_first_pull():
    figures = power_on(*ramp_record())
    assert figures["qualifier_rises"] == 1
    assert figures["release_v"] == pytest.approx(1.44, abs=1e-3)
    assert figures["pull_before"] == 0
    assert figures["pull_v"] == pytest.approx(1.4508, abs=1e-3)
    assert figures["pull_delay"] == pytest.approx(60e-9, abs=2e-9)
    assert figures["reset_clocks"] is None


def test_power_on_counts_clock_edges_in_reset():
    time, supply, qualifier, pull = ramp_record()
    clock = np.where((time > 7.5e-6) & (np.sin(2 * np.pi * 50e6 * time) > 0), supply, 0.0)
    assert power_on(time, supply, qualifier, pull, clock)["reset_clocks"] == 25


def test_power_on_reads_the_flag_at_the_first_pull():
    time, supply, qualifier, pull = ramp_record()
    set_early = np.where(time >= 7e-6, supply, 0.0)
    set_late = np.where(time >= 8.2e-6, supply, 0.0)
    assert power_on(time, supply, qualifier, pull, flag=set_early)["flag_at_pull"] == 1
    assert power_on(time, supply, qualifier, pull, flag=set_late)["flag_at_pull"] == 0
    assert power_on(time, supply, qualifier, pull)["flag_at_pull"] is None


def test_power_on_counts_pulls_before_the_last_release():
    time, supply, qualifier, pull = ramp_record(pulls=(5.1e-6, 5.4e-6, 8.06e-6), early=(5e-6, 5.6e-6))
    figures = power_on(time, supply, qualifier, pull)
    assert figures["qualifier_rises"] == 2
    assert figures["pull_before"] == 2
    assert figures["release_v"] == pytest.approx(1.44, abs=1e-3)


def test_power_on_ignores_the_bottom_of_the_ramp_and_fails_without_a_release():
    time, supply, qualifier, pull = ramp_record(pulls=(0.5e-6, 8.06e-6))
    assert power_on(time, supply, qualifier, pull)["pull_before"] == 0
    with pytest.raises(MeasureError):
        power_on(time, supply, np.zeros_like(time), pull)


def test_poweron_command_prints_figures_and_fails_without_a_pull(tmp_path, capsys):
    time, supply, qualifier, pull = ramp_record()
    rows = "\n".join(f"{t:.6e} {v:.6e} {q:.6e} {p:.6e}" for t, v, q, p in zip(time, supply, qualifier, pull))
    write(tmp_path / "gates.dat", "time supply qualifier pull\n" + rows + "\n")
    assert main(["--dir", str(tmp_path), "poweron", "gates.dat"]) == 0
    printed = capsys.readouterr().out
    assert "pull_before = 0" in printed
    assert float(printed.split("release_v = ")[1].split()[0]) == pytest.approx(1.44, abs=1e-3)
    rows = "\n".join(f"{t:.6e} {v:.6e} {q:.6e} 0" for t, v, q in zip(time, supply, qualifier))
    write(tmp_path / "quiet.dat", "time supply qualifier pull\n" + rows + "\n")
    assert main(["--dir", str(tmp_path), "poweron", "quiet.dat"]) == 1


def test_spice_numbers_take_their_suffix():
    assert spice_number("30u") == pytest.approx(30e-6)
    assert spice_number("10U") == pytest.approx(10e-6)
    assert spice_number("1.5meg") == pytest.approx(1.5e6)
    assert spice_number("2m") == pytest.approx(2e-3)
    assert spice_number("4e-6") == pytest.approx(4e-6)
    for text in ("", "u", "ten", "3x"):
        with pytest.raises(Exception):
            spice_number(text)


def test_wake_command_counts_from_a_parameter_enable(tmp_path, capsys):
    time = np.linspace(0, 40e-6, 4001)
    offset = np.where(time < 31e-6, 0.05, 0.0)
    rows = np.column_stack([time, offset / 2, -offset / 2])
    np.savetxt(tmp_path / "poweron.dat", rows, header="time outp outn", comments=" ")
    assert main(["--dir", str(tmp_path), "wake", "poweron.dat", "--enable", "30u", "--span", "4u"]) == 0
    assert float(capsys.readouterr().out.split("=")[1]) == pytest.approx(1.0, abs=0.01)
    assert main(["--dir", str(tmp_path), "wake", "poweron.dat", "--enable", "10u", "--span", "4u"]) == 0
    assert float(capsys.readouterr().out.split("=")[1]) == pytest.approx(21.0, abs=0.01)
    with pytest.raises(SystemExit):
        main(["--dir", str(tmp_path), "wake", "poweron.dat", "--enable", "30u"])
    assert main(["--dir", str(tmp_path), "wake", "poweron.dat", "--enable", "38u", "--span", "4u"]) == 1
