import numpy as np
import pytest

from asclowpass import post


def write_enable(folder, time, vout, idd, en):
    header = "time v(outp) v(outn) v(inp_src) v(inn_src) i(vsup) v(en)"
    rows = np.column_stack([time, 0.6 + vout / 2, 0.6 - vout / 2, 0.6 + 0.025 + 0 * time,
                            0.6 - 0.025 + 0 * time, -idd, en])
    np.savetxt(folder / "enable.dat", rows, header=header, comments="")


def enable_case(off=20e-3, on=25e-3, tau=1e-3, idd_off=5e-9):
    time = np.linspace(0, 50e-3, 5001)
    en = np.where((time >= off) & (time < on), 0.0, 1.2)
    idd = np.where(en > 0.6, 400e-9, idd_off)
    vout = np.where(time < on, 0.05, 0.05 * (1 - np.exp(-(time - on) / tau)))
    return time, vout, idd, en


# enable post step
def test_enable_figures(tmp_path, capsys):
    write_enable(tmp_path, *enable_case())
    post.enable(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["idd_on_na"]) == pytest.approx(400, rel=1e-3)
    assert float(figures["idd_off_na"]) == pytest.approx(5, rel=1e-3)
    assert float(figures["idd_restart_pct"]) == pytest.approx(0, abs=1e-6)
    # an exponential reaches 1% of its final value after ln(100) time constants
    assert float(figures["resettle_ms"]) == pytest.approx(np.log(100), rel=0.02)


def test_enable_refuses_no_low_window(tmp_path):
    time, vout, idd, en = enable_case()
    write_enable(tmp_path, time, vout, idd, np.full_like(time, 1.2))
    with pytest.raises(ValueError, match="EN must fall once"):
        post.enable(tmp_path)


def test_enable_unsettled_counts_whole_record(tmp_path, capsys):
    write_enable(tmp_path, *enable_case(tau=30e-3))
    post.enable(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["resettle_ms"]) == pytest.approx(25, rel=1e-6)
