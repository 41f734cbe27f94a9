import pytest

from model.tuning import _figure, tune_parameters


def levels(line):
    assert line.startswith(".param ")
    return dict(field.split("=") for field in line.split()[1:])


def test_code_sets_each_pin_by_its_bit():
    assert levels(tune_parameters(6, 1.8)) == {"tunelevel0": "0", "tunelevel1": "1.8", "tunelevel2": "1.8",
                                               "tunelevel3": "0"}
    assert levels(tune_parameters(13, 1.62)) == {"tunelevel0": "1.62", "tunelevel1": "0", "tunelevel2": "1.62",
                                                 "tunelevel3": "1.62"}


def test_search_figures_must_be_printed_once(tmp_path):
    log = tmp_path / "rc_code.log"
    log.write_text("rc_code = 7\nrc_residual_pct = 0.42\n")
    assert _figure(log, "rc_code") == 7
    assert _figure(log, "rc_residual_pct") == pytest.approx(0.42)
    log.write_text("rc_code = 7\nrc_code = 8\n")
    with pytest.raises(RuntimeError, match="2 lines"):
        _figure(log, "rc_code")
    with pytest.raises(RuntimeError, match="0 lines"):
        _figure(log, "rc_residual_pct")
