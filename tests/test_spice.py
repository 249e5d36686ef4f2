import pytest

from bench import measure, spice


def environment(folder):
    netlist = folder / "cells.spice"
    netlist.write_text(".subckt d2s vdd vss inp inn out\n.ends d2s\n")
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
            "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt"}


def test_corner_needs_signoff(tmp_path):
    environ = environment(tmp_path)
    del environ["SIGNOFF_HEADER"]
    with pytest.raises(spice.SimulationError):
        spice.Corner(environ)


def test_progress_goes_to_the_run_folder(tmp_path, capsys):
    corner = spice.Corner(environment(tmp_path))
    corner.progress("band 0")
    corner.progress(spice.FINISHED)
    assert (tmp_path / spice.PROGRESS).read_text() == f"band 0\n{spice.FINISHED}\n"
    assert "band 0" in capsys.readouterr().err


def test_printed_value():
    assert spice.printed_value("Note: op\nup_current = -3.9e-05\n", "up_current") == pytest.approx(-3.9e-5)
    assert spice.printed_value("v(d2s_out) = 9.00000e-01\n", "v(d2s_out)") == pytest.approx(0.9)


@pytest.mark.parametrize("text", ["", "x = 1\nx = 2\n", "x = 1.2.3\n", "x = nan\n"])
def test_printed_value_refuses_missing_repeated_or_garbled(text):
    with pytest.raises(measure.MeasureError):
        spice.printed_value(text, "x")


def test_codes_by_bit():
    assert spice.pump_controls(3) == {"icp0": 1, "icp1": 1}
    assert spice.pump_controls(2) == {"icp0": 0, "icp1": 1}
    assert spice.duty_controls(33) == {"code0": 1, "code1": 0, "code2": 0, "code3": 0, "code4": 0, "code5": 1}
    assert spice.band_controls(6) == {"band0": 0, "band1": 1, "band2": 1}
    assert spice.DUTY_PINS == "code5 code4 code3 code2 code1 code0"


def test_ring_carries_clock_loads_only_when_asked():
    loaded = spice.ring_with_loads(1.8, 0.8, 1)
    bare = spice.ring_with_loads(1.8, 0.8, 1, clock_loads=False)
    for lines in (loaded, bare):
        assert sum(line.endswith(" d2s") for line in lines) == 4
        assert "rband0 logic_high band0 1" in lines and "rband1 logic_low band1 1" in lines
    assert any(line.endswith("duty_detector") for line in loaded)
    assert not any(line.endswith("duty_detector") or "clkbuf" in line for line in bare)
    assert "cw_clk_out clk_out 0 50f" in bare and "cwire_main clk_out 0 50f" in loaded
