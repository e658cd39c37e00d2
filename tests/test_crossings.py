"""Crossings table tests"""

from ducaz import crossings

LOG = """\
Circuit: * run at ss, 3.6 v, -40 c
Stack = 0 bytes.
t_phi1_rise         =  9.466407e-09 targ=  1.801047e-05 trig=  1.800100e-05
out_before          =  1.497066e+00 from=  1.000000e-06 to=  2.001000e-06
unit_ua = 0.93489
unit_ua = 0.95
"""


def write_run(folder, corner, bench, text):
    run = folder / corner / "spec" / bench / corner
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


def test_figures_and_measures_read(tmp_path):
    write_run(tmp_path, "slow", "startup", LOG)
    figures = crossings.read_figures(tmp_path / "slow/spec/startup/slow/run.log")
    assert figures == {"t_phi1_rise": 9.466407e-09, "out_before": 1.497066, "unit_ua": 0.95}


def test_table_marks_missing_figure(tmp_path, capsys):
    write_run(tmp_path, "tt", "startup", "unit_ua = 0.9\nstart_us = 1.0\n")
    write_run(tmp_path, "slow", "startup", "unit_ua = 0.7\n")
    assert crossings.main([str(tmp_path), "--corners", "tt,slow", "--benches", "startup"]) == 0
    table = capsys.readouterr().out
    assert "| unit_ua | 0.9 | 0.7 |" in table
    assert "| start_us | 1 | missing |" in table


def test_absent_run_fails(tmp_path):
    write_run(tmp_path, "tt", "startup", "unit_ua = 0.9\n")
    assert crossings.main([str(tmp_path), "--corners", "tt,slow", "--benches", "startup"]) == 1
