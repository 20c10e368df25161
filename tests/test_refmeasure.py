import subprocess
import sys
from pathlib import Path

import pytest

from iseo_trim import sim
from iseo_trim.refmeasure import (MeasureError, centre_check, code_map, line_pct_per_v, main, read_wrdata,
                                  settle_us, tempco_ppm)

ROOT = Path(__file__).resolve().parents[1]
UA = 1e-6
US = 1e-6
BASE = 38
UNIT = 2.5e-6 / (BASE + 7.5)
LOW = UNIT * BASE   # code 0
HIGH = UNIT * (BASE + 15)   # code 15
DC = UNIT * (BASE + 8)   # code 8


def table(tmp_path, rows, name="table.txt"):
    """A table laid out as ngspice's wrdata writes it, each field led by a space."""
    path = tmp_path / name
    path.write_text("".join("".join(f" {value:.8e} " for value in row) + "\n" for row in rows))
    return path


def box(ppm):
    """Three points from -40 to 85 C, mean 1 uA, whose box tempco is ppm."""
    half = ppm * 125e-6 / 2
    return [-40, 22.5, 85], [(1 - half) * UA, UA, (1 + half) * UA]


def supply(pct):
    """Two points at 0.95 and 1.32 V about 1 uA whose line figure is pct."""
    half = pct * 0.37 / 100 / 2
    return [0.95, 1.32], [(1 - half) * UA, (1 + half) * UA]


def startup(step_us=5.0, end_us=40.0, final=DC, late=None):
    """0 A until a step to final, sampled every 0.5 us; late = (time in us, relative offset) moves one sample."""
    times = [index * 0.5 * US for index in range(int(end_us * 2) + 1)]
    currents = [final if time >= step_us * US - 1e-12 else 0.0 for time in times]
    if late:
        index = round(late[0] * 2)
        currents[index] = final * (1 + late[1])
    return times, currents


# WRDATA TABLES

def test_table_read_by_columns(tmp_path):
    path = table(tmp_path, [(-40, 1e-6, -40, 0.6), (85, 1.1e-6, 85, 0.62)])
    assert read_wrdata(path, 4) == [[-40.0, 85.0], [1e-6, 1.1e-6], [-40.0, 85.0], [0.6, 0.62]]


def test_missing_table(tmp_path):
    with pytest.raises(MeasureError, match="gone.txt: no table"):
        read_wrdata(tmp_path / "gone.txt", 2)


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_empty_table(tmp_path, text):
    path = tmp_path / "empty.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match="empty table"):
        read_wrdata(path, 2)


@pytest.mark.parametrize("line, message", [(" 2.7e+01  1.0e-06  3.0e+00", "3 fields where 2"),
                                           (" 2.7e+01", "1 fields where 2"),
                                           (" 2.7e+01  1.0e-06x", "'1.0e-06x' is not a number"),
                                           (" 2.7e+01  nan", "nan is not a finite number"),
                                           (" 2.7e+01  -inf", "-inf is not a finite number")])
def test_garbled_table_line(tmp_path, line, message):
    path = tmp_path / "garbled.txt"
    path.write_text(f" -4.0e+01  1.0e-06\n{line}\n 8.5e+01  1.0e-06\n")
    with pytest.raises(MeasureError, match=f"garbled.txt:2: {message}"):
        read_wrdata(path, 2)


# TEMPCO

def test_tempco_by_hand():
    # (1.005 - 1.000) / (1.0025 * 125) * 1e6 = 39.9002 ppm/C
    assert tempco_ppm([-40, 22.5, 85], [1.000 * UA, 1.0025 * UA, 1.005 * UA]) == pytest.approx(39.9002, abs=1e-4)


def test_tempco_either_side_of_the_row():
    assert tempco_ppm(*box(49.9)) == pytest.approx(49.9, rel=1e-9)
    assert tempco_ppm(*box(49.9)) < 50 < tempco_ppm(*box(50.1))
    assert tempco_ppm(*box(50.1)) == pytest.approx(50.1, rel=1e-9)


# Imax after Imin, before it, and either one inside the sweep.
@pytest.mark.parametrize("currents, hand", [([1.000, 1.001, 1.004], 0.004 / (3.005 / 3 * 125) * 1e6),
                                            ([1.004, 1.001, 1.000], 0.004 / (3.005 / 3 * 125) * 1e6),
                                            ([1.000, 1.004, 1.001], 0.004 / (3.005 / 3 * 125) * 1e6),
                                            ([1.004, 1.000, 1.003], 0.004 / (3.007 / 3 * 125) * 1e6)])
def test_tempco_spread_in_any_order(currents, hand):
    assert tempco_ppm([-40, 27, 85], [current * UA for current in currents]) == pytest.approx(hand)


@pytest.mark.parametrize("temps, currents, message", [
    ([-40, 85], [UA, UA], "2 points, at least 3"),
    ([-40, 27, 85], [UA, UA], "3 temperatures against 2 currents"),
    ([-40, 85, 27], [UA, UA, UA], "point 2 \\(27\\) does not rise"),
    ([-40, 27, 27, 85], [UA] * 4, "point 2 \\(27\\) does not rise"),
    ([-40, 27, 85], [UA, 0.0, UA], "point 1 is 0, not a positive current"),
    ([-40, 27, 85], [-UA, -UA, -UA], "point 0 is -1e-06"),
    ([-10, 10, 30], [UA, UA, UA], "span 40 C, under 50 C"),
    ([-40, 27, 85], [UA, float("nan"), UA], "not finite")])
def test_tempco_refused(temps, currents, message):
    with pytest.raises(MeasureError, match=message):
        tempco_ppm(temps, currents)


# LINE

def test_line_by_hand():
    # (1.001 - 1.000) / 1.0005 / (1.32 - 0.95) * 100 = 0.270135 %/V
    assert line_pct_per_v([0.95, 1.32], [1.000 * UA, 1.001 * UA]) == pytest.approx(0.270135, abs=1e-6)


def test_line_either_side_of_the_row():
    assert line_pct_per_v(*supply(0.499)) == pytest.approx(0.499, rel=1e-9)
    assert line_pct_per_v(*supply(0.499)) < 0.5 < line_pct_per_v(*supply(0.501))


@pytest.mark.parametrize("slope", [0.4, -0.4])
def test_line_rising_or_falling(slope):
    vdds = [round(0.90 + 0.01 * index, 2) for index in range(51)]
    currents = [UA * (1 + slope / 100 * (vdd - 1.135)) for vdd in vdds]
    assert line_pct_per_v(vdds, currents) == pytest.approx(0.4, rel=1e-9)


def test_line_reads_the_end_points_only():
    vdds = [0.95, 1.0, 1.1, 1.2, 1.32]
    assert line_pct_per_v(vdds, [UA, 1.2 * UA, 0.9 * UA, 1.1 * UA, UA]) == 0


def test_line_point_within_a_millivolt():
    assert line_pct_per_v([0.9495, 1.3205], [1.000 * UA, 1.001 * UA]) == pytest.approx(0.270135, abs=1e-6)


@pytest.mark.parametrize("vdds, currents, message", [
    ([0.95, 1.30], [UA, UA], "VDD = 1.32 V"),
    ([0.952, 1.32], [UA, UA], "VDD = 0.95 V"),
    ([0.95, 1.32, 1.2], [UA] * 3, "point 2 \\(1.2\\) does not rise"),
    ([0.95, 1.2, 1.2, 1.32], [UA] * 4, "point 2 \\(1.2\\) does not rise"),
    ([0.95, 1.32], [0.0, UA], "point 0 is 0, not a positive current"),
    ([0.95, 1.32], [UA], "2 VDD points against 1 currents")])
def test_line_refused(vdds, currents, message):
    with pytest.raises(MeasureError, match=message):
        line_pct_per_v(vdds, currents)


# START-UP

def test_settled_core():
    assert settle_us(*startup(), DC, LOW, HIGH) == 5.0


def test_settle_time_at_a_step():
    assert settle_us(*startup(step_us=12.5), DC, LOW, HIGH) == pytest.approx(12.5)


@pytest.mark.parametrize("offset, settled", [(0.0099, 5.0), (-0.0099, 5.0), (0.0101, 20.5), (-0.0101, 20.5)])
def test_settle_band(offset, settled):
    assert settle_us(*startup(late=(20.0, offset)), DC, LOW, HIGH) == settled


@pytest.mark.parametrize("offset", [0.0099, -0.0099])
def test_end_value_just_inside_the_dc_current(offset):
    assert settle_us(*startup(final=DC * (1 + offset)), DC, LOW, HIGH) == 5.0


@pytest.mark.parametrize("offset", [0.0101, -0.0101])
def test_end_value_just_off_the_dc_current(offset):
    with pytest.raises(MeasureError, match="more than 1% from the DC current"):
        settle_us(*startup(final=DC * (1 + offset)), DC, LOW, HIGH)


def test_parked_core():
    with pytest.raises(MeasureError, match="more than 1% from the DC current"):
        settle_us(*startup(final=0.45 * DC), DC, LOW, HIGH)


def test_dead_core():
    with pytest.raises(MeasureError, match="ends at 0 A"):
        settle_us(*startup(final=0.0), DC, LOW, HIGH)


# A DC run that parks as well agrees with the transient, so only the range catches it.
def test_parked_core_against_a_parked_dc_current():
    with pytest.raises(MeasureError, match="outside the untrimmed range"):
        settle_us(*startup(final=0.45 * DC), 0.45 * DC, LOW, HIGH)


def test_run_stopped_at_30_us():
    with pytest.raises(MeasureError, match="run stops at 30 us, short of 40 us"):
        settle_us(*startup(end_us=30.0), DC, LOW, HIGH)


def test_run_end_within_a_part_in_a_million():
    times, currents = startup()
    times[-1] = 40 * US * (1 - 0.5e-6)
    assert settle_us(times, currents, DC, LOW, HIGH) == 5.0
    times[-1] = 40 * US * (1 - 2e-6)
    with pytest.raises(MeasureError, match="run stops at"):
        settle_us(times, currents, DC, LOW, HIGH)


@pytest.mark.parametrize("times, currents, message", [
    ([], [], "0 points"),
    ([0.0, 20 * US, 40 * US], [DC, DC, DC], "inside the band from the first sample"),
    ([0.0, 40 * US, 20 * US], [0.0, DC, DC], "point 2 .* does not rise")])
def test_settle_refused(times, currents, message):
    with pytest.raises(MeasureError, match=message):
        settle_us(times, currents, DC, LOW, HIGH)


# TRIM DAC

def units(order=range(16)):
    return [UNIT * (BASE + code) for code in order]


def test_map_in_order():
    found = code_map(units())
    assert found.step == pytest.approx(UNIT)
    assert found.step_pct == pytest.approx(100 / (BASE + 7.5))
    assert found.worst_step_lsb == pytest.approx(0, abs=1e-9)


def test_map_with_trim1_and_trim2_swapped():
    swapped = [(code & 0b1001) | (code & 0b0010) << 1 | (code & 0b0100) >> 1 for code in range(16)]
    assert swapped[2] == 4 and swapped[4] == 2
    with pytest.raises(MeasureError, match="code 2 steps 3.00 LSB"):
        code_map(units(swapped))


def test_map_out_of_order():
    currents = units()
    currents[4] = currents[3] - 0.1 * UNIT
    with pytest.raises(MeasureError, match="code 4 gives .* not above code 3"):
        code_map(currents)


def test_uneven_step_within_half_an_lsb():
    currents = units()
    currents[6] += 0.4 * UNIT
    assert code_map(currents).worst_step_lsb == pytest.approx(0.4)


# First and last steps of the map.
@pytest.mark.parametrize("code, shift", [(1, 0.6), (15, -0.6)])
def test_uneven_step_past_half_an_lsb(code, shift):
    currents = units()
    currents[code] += shift * UNIT
    with pytest.raises(MeasureError, match=f"code {code} steps"):
        code_map(currents)


@pytest.mark.parametrize("currents, message", [(units()[:15], "15 code currents, 16 expected"),
                                               ([0.0] + units()[1:], "point 0 is 0"),
                                               (units()[::-1], "code 15 gives no more current")])
def test_map_refused(currents, message):
    with pytest.raises(MeasureError, match=message):
        code_map(currents)


# Targets given in codes; the last four lie just inside and just past half a step beyond each end.
@pytest.mark.parametrize("target, code, out", [(5.3, 5, False), (5.7, 6, False), (-0.4, 0, False), (-0.6, 0, True),
                                               (15.4, 15, False), (15.6, 15, True)])
def test_nearest_code(target, code, out):
    assert code_map(units()).nearest(UNIT * (BASE + target)) == (code, out)


def test_halfway_target_takes_the_lower_code():
    assert code_map([10.0 + code for code in range(16)]).nearest(15.5) == (5, False)


# TRIM CENTRE

@pytest.mark.parametrize("typical", [7, 8])
def test_centred_codes(typical):
    assert centre_check({"typical": typical, "slow_cold": 2, "fast_hot": 13}) == []


@pytest.mark.parametrize("codes, findings", [
    ({"typical": 6}, ["typical: code 6, not 7 or 8"]),
    ({"typical": 9}, ["typical: code 9, not 7 or 8"]),
    ({"fast_cold": 1, "typical": 7, "slow_cold": 14}, ["fast_cold: code 1, below 2", "slow_cold: code 14, above 13"]),
    ({"slow_cold": 14, "typical": 1, "fast_cold": 1},
     ["typical: code 1, not 7 or 8", "slow_cold: code 14, above 13", "typical: code 1, below 2",
      "fast_cold: code 1, below 2"])])
def test_off_centre_codes(codes, findings):
    assert centre_check(codes) == findings


@pytest.mark.parametrize("codes, message", [({}, "no corner codes"),
                                            ({"slow_cold": 7}, "no code for the typical corner"),
                                            ({"typical": 16}, "code 16 is not"),
                                            ({"typical": -1}, "code -1 is not"),
                                            ({"typical": 7.0}, "code 7.0 is not"),
                                            ({"typical": True}, "code True is not")])
def test_centre_refused(codes, message):
    with pytest.raises(MeasureError, match=message):
        centre_check(codes)


# COMMAND LINE

def test_tempco_line(tmp_path, capsys):
    main(["tempco", str(table(tmp_path, zip([-40, 22.5, 85], [1.000e-6, 1.0025e-6, 1.005e-6])))])
    assert sim.figures(capsys.readouterr().out) == {"tempco_ppm": 39.9002}


def test_line_line(tmp_path, capsys):
    main(["line", str(table(tmp_path, [(0.95, 1.000e-6), (1.32, 1.001e-6)]))])
    assert capsys.readouterr().out == "line_pct_per_v = 0.270135\n"


def test_settle_line_stopped_early(tmp_path, capsys):
    path = table(tmp_path, zip(*startup(end_us=30.0)))
    with pytest.raises(SystemExit) as stop:
        main(["settle", str(path), "--dc", str(DC), "--low", str(LOW), "--high", str(HIGH)])
    assert stop.value.code == "error: settle: run stops at 30 us, short of 40 us"
    assert capsys.readouterr().out == ""


def test_settle_as_a_module(tmp_path):
    path = table(tmp_path, zip(*startup()))
    args = ["settle", str(path), "--dc", str(DC), "--low", str(LOW), "--high", str(HIGH)]
    done = subprocess.run([sys.executable, "-m", "iseo_trim.refmeasure", *args], cwd=ROOT,
                          capture_output=True, text=True)
    assert (done.returncode, done.stdout) == (0, "settle_us = 5\n")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(path.read_text().replace(" 0.00000000e+00 \n", " x \n", 1))
    done = subprocess.run([sys.executable, "-m", "iseo_trim.refmeasure", "settle", str(garbled), *args[2:]],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "garbled.txt:1: 'x' is not a number" in done.stderr


def test_reference_folder_gives_both_figures(tmp_path, capsys):
    (tmp_path / "run").mkdir()
    folder = tmp_path / "run"
    table(folder, [(0.95, 1.000e-6), (1.32, 1.001e-6)]).rename(folder / "line.txt")
    table(folder, zip([-40, 22.5, 85], [1.000e-6, 1.0025e-6, 1.005e-6])).rename(folder / "tempco.txt")
    main(["reference", str(folder)])
    assert sim.figures(capsys.readouterr().out) == {"line_pct_per_v": 0.270135, "tempco_ppm": 39.9002}


def test_reference_folder_without_its_tempco_table_fails(tmp_path, capsys):
    table(tmp_path, [(0.95, 1.000e-6), (1.32, 1.001e-6)]).rename(tmp_path / "line.txt")
    with pytest.raises(SystemExit) as stop:
        main(["reference", str(tmp_path)])
    assert "tempco.txt" in stop.value.code


# FLL_PUMP START-UP RUN

def run_folder(tmp_path, log, **startup_args):
    folder = tmp_path / "run"
    folder.mkdir()
    table(folder, zip(*startup(**startup_args))).rename(folder / "startup.txt")
    (folder / "run.log").write_text(log)
    return folder


LOG = f"trim_code = 8\ndc_ua = {DC / UA:.6f}\nlow_ua = {LOW / UA:.6f}\nhigh_ua = {HIGH / UA:.6f}\n"


def test_startup_folder(tmp_path, capsys):
    main(["startup", str(run_folder(tmp_path, "i(vup) = 1e-10\n" + LOG))])
    assert capsys.readouterr().out == "settle_us = 5\n"


# A reference that ends away from its DC current never settled in the run, so the run's length
# stands as the figure and the row fails on it.
def test_startup_reads_the_dc_current_of_the_log(tmp_path, capsys):
    log = LOG.replace(f"dc_ua = {DC / UA:.6f}", f"dc_ua = {DC * 1.02 / UA:.6f}")
    main(["startup", str(run_folder(tmp_path, log))])
    out = capsys.readouterr().out
    assert "from the DC current" in out and "did not settle within the run" in out
    assert out.endswith("settle_us = 40\n")


@pytest.mark.parametrize("final", [0.0, 0.45 * DC, HIGH * 1.02])
def test_dead_parked_or_high_reference_gives_the_run_length(tmp_path, capsys, final):
    log = LOG if final != HIGH * 1.02 else LOG.replace(f"dc_ua = {DC / UA:.6f}", f"dc_ua = {final / UA:.6f}")
    main(["startup", str(run_folder(tmp_path, log, final=final))])
    out = capsys.readouterr().out
    assert "did not settle within the run" in out
    assert sim.figures(out.replace("startup:", "note:")) == {"settle_us": 40.0}


def test_startup_stopped_early_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        main(["startup", str(run_folder(tmp_path, LOG, end_us=30.0))])
    assert "run stops at 30 us" in stop.value.code


@pytest.mark.parametrize("log, message", [(LOG.replace("dc_ua", "dc"), "no value printed for dc_ua"),
                                          (LOG.replace(f"{HIGH / UA:.6f}", "failed"), "high_ua = failed is not a number"),
                                          (LOG + LOG, "dc_ua is printed twice"),
                                          (LOG.replace(f"{LOW / UA:.6f}", "nan"), "low_ua is not finite"),
                                          ("", "no value printed for dc_ua")])
def test_startup_log_refused(tmp_path, log, message):
    with pytest.raises(SystemExit) as stop:
        main(["startup", str(run_folder(tmp_path, log))])
    assert message in stop.value.code


def test_startup_without_its_log_fails(tmp_path):
    folder = run_folder(tmp_path, LOG)
    (folder / "run.log").unlink()
    with pytest.raises(SystemExit) as stop:
        main(["startup", str(folder)])
    assert "no such log" in stop.value.code


def test_startup_without_its_table_fails(tmp_path):
    folder = run_folder(tmp_path, LOG)
    (folder / "startup.txt").unlink()
    with pytest.raises(SystemExit) as stop:
        main(["startup", str(folder)])
    assert "startup.txt" in stop.value.code
