import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from iseo_trim import sim
from iseo_trim.trimtable import (Run, Sample, TableError, findings, judged_rows, main, read_limits, read_run,
                                 sampled_runs, table_lines)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/trimtable"
FIXTURES = ROOT / "tests/fixtures"
LIMITS = CASES / "limits.toml"


def case(tmp_path):
    """A copy of the case run and its datasheet: (report, doc)."""
    shutil.copytree(CASES, tmp_path / "case")
    return tmp_path / "case/run/report.json", tmp_path / "case/fll_pump.md"


def set_figure(report, run, name, value):
    log = report.parent / "spec" / run / "run.log"
    text, count = re.subn(rf"(?m)^{name} = .*$", f"{name} = {value}", log.read_text())
    assert count == 1
    log.write_text(text)


def args(action, report, doc, limits=LIMITS):
    return [action, str(report), "--doc", str(doc), "--limits", str(limits)]


def failure(action, report, doc, limits=LIMITS):
    with pytest.raises(SystemExit) as stop:
        main(args(action, report, doc, limits))
    return str(stop.value.code)


# SPECIFICATION

def test_runs_of_the_specification():
    limits = read_limits(sim.LIMITS)
    runs = sampled_runs(limits)
    assert len(runs) == 160
    assert runs[0] == ("updn", "typical", "typical_vctrl_0.4_sample_1")
    assert runs[119] == ("updn", "typical", "typical_vctrl_0.8_sample_40")
    assert runs[120] == ("startup", "slow_cold", "slow_cold_sample_1")
    assert [(row, figure) for row, figure, _ in judged_rows(limits)] == [("updn_mismatch", "mismatch_pct"),
                                                                           ("pump_current", "pump_current_ua")]


@pytest.mark.parametrize("text, message", [(None, "limits file not found"), ("kind = ", "not valid TOML"),
                                           ('kind = "analog"\n', "no [[corner]] with a name")])
def test_limits_refused(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(TableError, match=re.escape(message)):
        read_limits(path)


# CASE RUN

def test_case_run_agrees_with_its_datasheet(capsys):
    main(args("check", CASES / "run/report.json", CASES / "fll_pump.md"))
    assert capsys.readouterr().out == "trim table: 7 corners and 6 sampled runs agree with " \
                                      f"{CASES / 'fll_pump.md'}\n"


def test_case_run_figures():
    run = read_run(CASES / "run/report.json", LIMITS)
    assert [figures["trim_code"] for figures in run.corners.values()] == [8, 12, 12, 3, 3, 8, 7]
    assert run.corners["slow_cold"]["pump_current_ua"] == 10.0015
    assert [(sample.bench, sample.code) for sample in run.samples] == [("updn", 7), ("updn", 9), ("updn", 7),
                                                                       ("updn", 9), ("startup", 13),
                                                                       ("startup", 11)]
    assert findings(run) == []


def test_table_replaces_only_its_block(tmp_path):
    report, doc = case(tmp_path)
    before = doc.read_text()
    set_figure(report, "updn/typical", "trim_code", 7)
    main(args("table", report, doc))
    after = doc.read_text()
    assert after.replace("| typical | 7 |", "| typical | 8 |") == before
    main(args("table", report, doc))
    assert doc.read_text() == after
    main(args("check", report, doc))


# ACCEPTANCE

@pytest.mark.parametrize("code, found", [(7, []), (8, []), (6, ["typical: code 6, not 7 or 8"]),
                                         (9, ["typical: code 9, not 7 or 8"])])
def test_typical_code(tmp_path, code, found):
    report, _ = case(tmp_path)
    set_figure(report, "updn/typical", "trim_code", code)
    assert findings(read_run(report, LIMITS)) == found


@pytest.mark.parametrize("code, found", [(2, []), (13, []), (1, ["fast_hot: code 1, below 2"]),
                                         (14, ["fast_hot: code 14, above 13"])])
def test_corner_code(tmp_path, code, found):
    report, _ = case(tmp_path)
    set_figure(report, "updn/fast_hot", "trim_code", code)
    assert findings(read_run(report, LIMITS)) == found


@pytest.mark.parametrize("run, code, found", [
    ("updn/typical_vctrl_0.8_sample_2", 1, []),
    ("updn/typical_vctrl_0.8_sample_2", 14, []),
    ("updn/typical_vctrl_0.8_sample_2", 0, ["updn at typical_vctrl_0.8_sample_2: code 0, outside 1 to 14"]),
    ("startup/slow_cold_sample_1", 15, ["startup at slow_cold_sample_1: code 15, outside 1 to 14"])])
def test_sample_code(tmp_path, run, code, found):
    report, _ = case(tmp_path)
    set_figure(report, run, "trim_code", code)
    assert findings(read_run(report, LIMITS)) == found


def test_check_fails_on_an_off_centre_corner(tmp_path, capsys):
    report, doc = case(tmp_path)
    set_figure(report, "updn/slow_hot", "trim_code", 14)
    main(args("table", report, doc))
    assert capsys.readouterr().out.endswith("\nnote: slow_hot: code 14, above 13\n")
    assert failure("check", report, doc) == "error: trimtable: slow_hot: code 14, above 13"


@pytest.mark.parametrize("codes", [(7, 9, 7, 9), (9, 7, 9, 7)])
def test_sample_range_in_either_order(codes):
    corners = {"typical": {"trim_code": 8, "pump_current_ua": 10.0, "up_ua": 10.0, "dn_ua": 10.0,
                           "mismatch_pct": 0.1}}
    samples = tuple(Sample("updn", "typical", f"typical_sample_{index}", code) for index, code in enumerate(codes))
    assert table_lines(Run(corners, samples))[-2] == "| updn | typical | 4 | 0 | 7 | 9 |"


# DATASHEET

def test_doc_one_code_off_fails(tmp_path):
    report, doc = case(tmp_path)
    doc.write_text(doc.read_text().replace("| fast_cold | 3 |", "| fast_cold | 4 |"))
    message = failure("check", report, doc)
    assert message.startswith("error: trimtable: the table differs from the run: ")
    assert "fll_pump.md:15: '| fast_cold | 4 | 9.956" in message
    assert "where the run gives '| fast_cold | 3 | 9.956" in message


def test_doc_with_a_run_changed_fails(tmp_path):
    report, doc = case(tmp_path)
    set_figure(report, "startup/slow_cold_sample_2", "trim_code", 12)
    assert "'| startup | slow_cold | 2 | 0 | 11 | 13 |' where the run gives '| startup | slow_cold | 2 | 0 | 12 | 13 |'" \
        in failure("check", report, doc)


def swapped(text):
    begin, end = "<!-- trim table begin -->", "<!-- trim table end -->"
    return text.replace(begin, "swap").replace(end, begin).replace("swap", end)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("<!-- trim table end -->\n", ""), "0 lines '<!-- trim table end -->'"),
    (lambda text: text + "<!-- trim table begin -->\n", "2 lines '<!-- trim table begin -->'"),
    (swapped, "comes before")])
def test_doc_markers(tmp_path, change, message):
    report, doc = case(tmp_path)
    doc.write_text(change(doc.read_text()))
    assert message in failure("table", report, doc)
    assert message in failure("check", report, doc)


def test_missing_doc(tmp_path):
    report, doc = case(tmp_path)
    doc.unlink()
    assert failure("check", report, doc).endswith("fll_pump.md: no such document")


# REFUSED RUNS

def test_missing_report(tmp_path):
    report, doc = case(tmp_path)
    report.unlink()
    assert failure("check", report, doc).endswith("report.json: no report")


@pytest.mark.parametrize("text, message", [('{"verdict": "OPEN", "checks": {', "not a JSON report"),
                                           ("[]", "no checks in the report"),
                                           ('{"checks": {"lvs": {}}}', "the report has no spec check")])
def test_garbled_report(tmp_path, text, message):
    report, doc = case(tmp_path)
    report.write_text(text)
    assert message in failure("check", report, doc)


def test_signoff_run_without_updn_fails(tmp_path):
    message = failure("check", FIXTURES / "signoff_reference/report.json", CASES / "fll_pump.md", sim.LIMITS)
    assert message.startswith("error: trimtable: no run of bench updn at typical")


def test_missing_corner(tmp_path):
    report, doc = case(tmp_path)
    shutil.rmtree(report.parent / "spec/updn/slow_hot")
    assert "no run of bench updn at slow_hot" in failure("table", report, doc)


def test_missing_sample(tmp_path):
    report, doc = case(tmp_path)
    shutil.rmtree(report.parent / "spec/updn/typical_vctrl_0.4_sample_2")
    assert "no run of bench updn at typical_vctrl_0.4_sample_2" in failure("check", report, doc)


def test_log_without_a_figure(tmp_path):
    report, doc = case(tmp_path)
    log = report.parent / "spec/updn/fast_cold/run.log"
    log.write_text(log.read_text().replace("up_ua = 9.934\n", ""))
    assert "fast_cold/run.log: no value printed for up_ua" in failure("check", report, doc)


@pytest.mark.parametrize("value, message", [
    ("7.5", "updn at typical: trim_code 7.5 is not a whole number from 0 to 15"),
    ("16", "updn at typical: trim_code 16 is not a whole number from 0 to 15"),
    ("-1", "updn at typical: trim_code -1 is not a whole number from 0 to 15"),
    ("failed", "typical/run.log: ngspice reported: trim_code = failed")])
def test_code_refused(tmp_path, value, message):
    report, doc = case(tmp_path)
    set_figure(report, "updn/typical", "trim_code", value)
    assert message in failure("check", report, doc)


def test_sample_code_not_whole(tmp_path):
    report, doc = case(tmp_path)
    set_figure(report, "startup/slow_cold_sample_2", "trim_code", "11.5")
    assert "startup at slow_cold_sample_2: trim_code 11.5 is not a whole number" in failure("check", report, doc)


def test_judged_figure_in_the_last_digit(tmp_path, capsys):
    report, doc = case(tmp_path)
    values = report.parent / "spec/values.csv"
    text = values.read_text()
    values.write_text(text.replace("pump_current,fast_hot,10.0905,", "pump_current,fast_hot,10.090505,"))
    main(args("check", report, doc))
    values.write_text(text.replace("pump_current,fast_hot,10.0905,", "pump_current,fast_hot,10.0906,"))
    message = failure("check", report, doc)
    assert "pump_current at fast_hot: values.csv has 10.0906, the run's log 10.0905" in message


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("updn_mismatch,slow_hot,1.52,%,layout\n", ""),
     "values.csv has no updn_mismatch at slow_hot"),
    (lambda text: text + "updn_mismatch,slow_hot,1.52,%,layout\n", "values.csv has 2 values of updn_mismatch"),
    (lambda text: text.replace("pump_current,typical,9.9965,", "pump_current,typical,9.99x,"), "'9.99x' is not"),
    (lambda text: "row;where;value\n", "not signoff's table of values")])
def test_garbled_values(tmp_path, change, message):
    report, doc = case(tmp_path)
    values = report.parent / "spec/values.csv"
    values.write_text(change(values.read_text()))
    assert message in failure("check", report, doc)


def test_missing_values(tmp_path):
    report, doc = case(tmp_path)
    (report.parent / "spec/values.csv").unlink()
    assert "values.csv: no table of values" in failure("check", report, doc)


# SIGNOFF'S OWN RUN LAYOUT

# The fixture is signoff's output for a throwaway updn deck that printed made-up figures, with the rows of the
# specification in force. It holds the folders of the real mismatch_3sigma and reference_startup_mc runs.
def test_signoff_made_up_run(tmp_path):
    report = FIXTURES / "signoff_made_up_updn/report.json"
    run = read_run(report, CASES / "limits_codes.toml")
    assert [figures["trim_code"] for figures in run.corners.values()] == [8, 11, 11, 4, 4, 11, 11]
    assert [sample.code for sample in run.samples] == [8, 8, 8, 8, 12, 12]
    doc = tmp_path / "doc.md"
    shutil.copy(CASES / "fll_pump.md", doc)
    main(args("table", report, doc, CASES / "limits_codes.toml"))
    main(args("check", report, doc, CASES / "limits_codes.toml"))


def test_signoff_made_up_run_has_no_judged_pump_rows():
    # The deck held no fll_pump, so signoff did not judge pump_current or updn_mismatch.
    with pytest.raises(TableError, match="values.csv has no updn_mismatch at typical"):
        read_run(FIXTURES / "signoff_made_up_updn/report.json", LIMITS)


def test_as_a_module(tmp_path):
    report, doc = case(tmp_path)
    done = subprocess.run([sys.executable, "-m", "iseo_trim.trimtable", *args("check", report, doc)], cwd=ROOT,
                          capture_output=True, text=True)
    assert (done.returncode, done.stderr) == (0, "")
    set_figure(report, "updn/typical", "trim_code", 9)
    done = subprocess.run([sys.executable, "-m", "iseo_trim.trimtable", *args("check", report, doc)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "typical: code 9, not 7 or 8" in done.stderr


# CODES OF THE CI RUN

CORNERS = ["typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot", "slow_n_fast_p", "fast_n_slow_p"]
GOOD = dict(zip(CORNERS, [7, 10, 10, 4, 4, 7, 7]))


def coded_run(tmp_path, benches, doc_codes=GOOD):
    """A run folder whose benches print the given {bench: {corner: code}}, and a datasheet: (report, doc)."""
    folder = tmp_path / "run"
    shutil.copytree(CASES / "run", folder, ignore=shutil.ignore_patterns("updn", "startup"))
    for bench, codes in benches.items():
        for corner, code in codes.items():
            log = folder / "spec" / bench / corner / "run.log"
            log.parent.mkdir(parents=True)
            log.write_text(f"i(vup) = 1e-10\ni(vdn) = 1e-10\ntrim_code = {code}\nsupply_ua = 35.0\n")
    rows = "\n".join(f"| {corner} | {code} | 10.000 | 10.000 | 10.000 | 0.50 |" for corner, code in doc_codes.items())
    doc = tmp_path / "fll_pump.md"
    doc.write_text(f"# fll_pump\n\n<!-- trim table begin -->\nnote\n\n| corner | code | a | b | c | d |\n"
                   f"|---|---|---|---|---|---|\n{rows}\n\n| bench | corner | runs | without | lowest | highest |\n"
                   f"|---|---|---|---|---|---|\n| updn | typical | 120 | 0 | 6 | 8 |\n<!-- trim table end -->\n")
    return folder / "report.json", doc


def test_codes_of_two_benches_agree(tmp_path, capsys):
    report, doc = coded_run(tmp_path, {"supply": GOOD, "pulse": GOOD})
    main(args("codes", report, doc, sim.LIMITS))
    assert capsys.readouterr().out == f"trim codes of 7 corners from supply, pulse and 0 sampled runs agree with {doc}\n"


@pytest.mark.parametrize("first, second", [(7, 8), (8, 7)])
def test_benches_that_disagree_fail(tmp_path, first, second):
    report, doc = coded_run(tmp_path, {"supply": {**GOOD, "typical": first}, "pulse": {**GOOD, "typical": second}})
    assert "the benches found different codes at typical" in failure("codes", report, doc, sim.LIMITS)


@pytest.mark.parametrize("corner, code, message", [("typical", 6, "typical: code 6, not 7 or 8"),
                                                   ("typical", 9, "typical: code 9, not 7 or 8"),
                                                   ("fast_cold", 1, "fast_cold: code 1, below 2"),
                                                   ("slow_cold", 14, "slow_cold: code 14, above 13")])
def test_codes_just_past_the_centre_limits_fail(tmp_path, corner, code, message):
    codes = {**GOOD, corner: code}
    report, doc = coded_run(tmp_path, {"supply": codes}, codes)
    assert message in failure("codes", report, doc, sim.LIMITS)


@pytest.mark.parametrize("corner, code", [("typical", 8), ("fast_cold", 2), ("slow_cold", 13)])
def test_codes_at_the_centre_limits_pass(tmp_path, corner, code, capsys):
    codes = {**GOOD, corner: code}
    report, doc = coded_run(tmp_path, {"supply": codes}, codes)
    main(args("codes", report, doc, sim.LIMITS))
    assert "agree with" in capsys.readouterr().out


@pytest.mark.parametrize("held, ran", [(10, 11), (11, 10)])
def test_a_datasheet_code_off_by_one_fails(tmp_path, held, ran):
    report, doc = coded_run(tmp_path, {"pulse": {**GOOD, "slow_hot": ran}}, {**GOOD, "slow_hot": held})
    assert f"slow_hot: the run gives code {ran}, the datasheet {held}" in failure("codes", report, doc, sim.LIMITS)


def test_a_corner_missing_from_a_bench_fails(tmp_path):
    report, doc = coded_run(tmp_path, {"supply": {corner: code for corner, code in GOOD.items() if corner != "fast_hot"}})
    assert "no run of bench supply at fast_hot" in failure("codes", report, doc, sim.LIMITS)


def test_a_run_without_a_coded_bench_fails(tmp_path):
    report, doc = coded_run(tmp_path, {})
    assert "no run of a bench that prints a trim code" in failure("codes", report, doc, sim.LIMITS)


@pytest.mark.parametrize("code, message", [("7.5", "is not a whole number"), ("failed", "supply found no code at typical"), ("16", "is not a whole number")])
def test_a_garbled_code_fails(tmp_path, code, message):
    report, doc = coded_run(tmp_path, {"supply": GOOD})
    log = report.parent / "spec/supply/typical/run.log"
    log.write_text(log.read_text().replace("trim_code = 7", f"trim_code = {code}"))
    assert message in failure("codes", report, doc, sim.LIMITS)


def test_a_datasheet_without_its_table_fails(tmp_path):
    report, doc = coded_run(tmp_path, {"supply": GOOD})
    doc.write_text("# fll_pump\n")
    assert "exactly one is needed" in failure("codes", report, doc, sim.LIMITS)


def test_a_sample_without_a_code_is_written_and_fails_the_check(tmp_path, capsys):
    report, doc = case(tmp_path)
    set_figure(report, "updn/typical_vctrl_0.4_sample_2", "trim_code", "failed")
    main(args("table", report, doc))
    assert "note: updn at typical_vctrl_0.4_sample_2: the run found no code" in capsys.readouterr().out
    assert "| updn | typical | 4 | 1 | 7 | 9 |" in doc.read_text()
    assert "updn at typical_vctrl_0.4_sample_2: the run found no code" in failure("check", report, doc)


def test_a_sample_read_for_its_code_alone(tmp_path, capsys):
    report, doc = case(tmp_path)
    log = report.parent / "spec/startup/slow_cold_sample_1/run.log"
    log.write_text("Note: Transient op started\nNote: Transient op finished successfully\n" + log.read_text())
    main(args("check", report, doc))
    assert "agree with" in capsys.readouterr().out
    log.write_text(log.read_text() + "trim_code = 12\n")
    assert "2 lines give trim_code, exactly one is needed" in failure("check", report, doc)


def test_codes_against_the_datasheet_of_the_case_run(tmp_path, capsys):
    report, doc = coded_run(tmp_path, {"ripple": dict(zip(CORNERS, [8, 12, 12, 3, 3, 8, 7]))})
    shutil.copy(CASES / "fll_pump.md", doc)
    main(args("codes", report, doc, sim.LIMITS))
    assert "agree with" in capsys.readouterr().out


def test_a_datasheet_row_without_a_code_fails(tmp_path):
    report, doc = coded_run(tmp_path, {"supply": GOOD})
    doc.write_text(doc.read_text().replace("| typical | 7 |", "| typical | x |"))
    assert "the row '| typical | x |" in failure("codes", report, doc, sim.LIMITS)


def test_a_corner_run_with_the_fallback_still_gives_its_code(tmp_path, capsys):
    report, doc = coded_run(tmp_path, {"ripple": GOOD})
    log = report.parent / "spec/ripple/slow_cold/run.log"
    log.write_text(log.read_text() + "Note: Transient op started\nNote: Transient op finished successfully\n")
    main(args("codes", report, doc, sim.LIMITS))
    assert "agree with" in capsys.readouterr().out


def test_a_corner_run_without_a_code_fails(tmp_path):
    report, doc = coded_run(tmp_path, {"ripple": {**GOOD, "fast_hot": "failed"}})
    assert "ripple found no code at fast_hot" in failure("codes", report, doc, sim.LIMITS)
