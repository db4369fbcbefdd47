from cobquad.run_verdict import judge, main, pending_items, report

MET = "row lock_typical, met on the schematic: 1 (at least 1) at tt"
FLL = "row fll_silent, met on the schematic: 0 (at most 0) at tt"
MISSED = "row model_agreement, missed on the schematic: 24.1 % (at most 20) at tt"
POWER = ("row power, not measured: 1 of 1 runs gave no value: at tt, no line "
         "'power_mw = number' was printed")
SPUR = "row loop_spur, measured on the schematic: -57.9 dBc at tt"
PENDING = ("cobquad:spec:power                  power_mw waits for the logic's power\n"
           "cobquad:spec:setup_slack            no flow yet\n"
           "lock-flag-before-settled            the project's own row\n")


def lines(*rows):
    return "loop tt: band=7, locked=1\n" + "\n".join(rows) + "\nNot a sign-off.\n"


def test_listed_unmeasured_row_is_a_worked_run(tmp_path):
    verdict = judge(lines(MET, FLL, POWER), 1, pending_items(PENDING), "cobquad")
    assert verdict.worked
    assert verdict.met == ["lock_typical", "fll_silent"]
    assert verdict.missed == []
    assert verdict.listed == {"power": "power_mw waits for the logic's power"}
    assert report("loop tt", verdict).splitlines()[-1] == \
        "== loop tt: the run worked; every measured row met"


def test_missed_row_is_a_result_not_a_break():
    verdict = judge(lines(MET, MISSED, SPUR), 1, [], "cobquad")
    assert verdict.worked
    assert verdict.missed == ["model_agreement"]
    assert verdict.measured == ["loop_spur"]
    text = report("loop tt", verdict)
    assert "rows missed: model_agreement" in text
    assert text.splitlines()[-1] == "== loop tt: the run worked; 1 row(s) missed"


def test_unlisted_unmeasured_row_breaks_the_run():
    # listed under another design or check, so not this row's item
    items = pending_items("other:spec:power  not ours\ncobquad:timing:power  not ours\n")
    verdict = judge(lines(MET, POWER), 1, items, "cobquad")
    assert not verdict.worked
    assert verdict.broken == ["row power gave no value and is not an open item"]


def test_wildcard_item_covers_the_row():
    verdict = judge(lines(MET, POWER), 1, pending_items("cob*:spec:pow*  later\n"), "cobquad")
    assert verdict.worked and verdict.listed == {"power": "later"}


def test_bench_error_breaks_the_run():
    text = lines(POWER) + "loop tt: the command of bench loop exited with 1: loop bench failed\n"
    verdict = judge(text, 1, pending_items(PENDING), "cobquad")
    assert not verdict.worked
    assert verdict.broken[0].startswith("loop tt: the command of bench loop exited with 1")


def test_nonzero_exit_with_every_row_met_breaks_the_run():
    verdict = judge(lines(MET, FLL), 2, [], "cobquad")
    assert verdict.broken == ["signoff exited with 2 and no row explains it"]
    assert judge(lines(MET, FLL), 0, [], "cobquad").worked


def test_garbled_or_empty_output_breaks_the_run():
    assert judge("", 0, [], "cobquad").broken == ["signoff printed no row"]
    verdict = judge(lines(MET, "row power, unknown state"), 0, [], "cobquad")
    assert verdict.broken == ["unread row line: row power, unknown state"]
    assert judge(lines(MET), None, [], "cobquad").broken == ["no exit status of signoff"]


def test_missing_required_file_breaks_the_run(tmp_path):
    table = tmp_path / "lock.csv"
    assert not judge(lines(MET), 0, [], "cobquad", [table]).worked
    table.write_text("t,phase\n")
    assert judge(lines(MET), 0, [], "cobquad", [table]).worked


def test_command_line_exit_codes(tmp_path, capsys):
    log, status, pending = tmp_path / "log", tmp_path / "status", tmp_path / "pending"
    log.write_text(lines(MET, POWER))
    pending.write_text(PENDING)
    status.write_text("1\n")
    arguments = ["loop tt", "--log", str(log), "--status", str(status), "--pending", str(pending),
                 "--design", "cobquad"]
    assert main(arguments) == 0
    assert "row power not measured, an open item" in capsys.readouterr().out
    status.write_text("garbled")
    assert main(arguments) == 1
    assert main(arguments[:2] + [str(tmp_path / "absent")] + arguments[3:]) == 1
