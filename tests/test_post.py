import numpy as np
import pytest

from asclowpass import post


def write_enable(folder, time, vout, idd, en, pins=None, drop=None, edge=None):
    # pins: current drawn from EN and TRIM0 to TRIM3 while EN is low, zero while it is high;
    # edge: current drawn from EN at the samples where EN is neither high nor low
    pins = pins or {}
    names = ("i(ven)", "i(vt0)", "i(vt1)", "i(vt2)", "i(vt3)")
    sources = [np.where(en > 0.6, 0.0, -pins.get(name, 0.0)) for name in names]
    if edge is not None:
        sources[0] = np.where((en > 0.01) & (en < 1.19), -edge, sources[0])
    header = ["time", "v(outp)", "v(outn)", "v(inp_src)", "v(inn_src)", "i(vsup)", *names, "v(en)"]
    columns = [time, 0.6 + vout / 2, 0.6 - vout / 2, 0.6 + 0.025 + 0 * time, 0.6 - 0.025 + 0 * time,
               -idd, *sources, en]
    if drop:
        index = header.index(drop)
        del header[index], columns[index]
    np.savetxt(folder / "enable.dat", np.column_stack(columns), header=" ".join(header), comments="")


def enable_case(off=20e-3, on=25e-3, tau=1e-3, idd_off=5e-9):
    time = np.linspace(0, 50e-3, 5001)
    en = np.where((time >= off) & (time < on), 0.0, 1.2)
    idd = np.where(en > 0.6, 400e-9, idd_off)
    vout = np.where(time < on, 0.05, 0.05 * (1 - np.exp(-(time - on) / tau)))
    return time, vout, idd, en


def enable_figures(folder, capsys, **options):
    write_enable(folder, *enable_case(), **options)
    post.enable(folder)
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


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


def test_enable_adds_every_pin(tmp_path, capsys):
    # EN draws 0.3 nA and TRIM1 returns 0.8 nA: the total takes both by magnitude
    figures = enable_figures(tmp_path, capsys, pins={"i(ven)": 0.3e-9, "i(vt1)": -0.8e-9})
    assert figures["vdd_off_na"] == pytest.approx(5, rel=1e-3)
    assert figures["en_off_na"] == pytest.approx(0.3, rel=1e-3)
    assert figures["trim1_off_na"] == pytest.approx(-0.8, rel=1e-3)
    assert figures["trim0_off_na"] == pytest.approx(0, abs=1e-6)
    assert figures["pin_current_off_na"] == pytest.approx(0.8, rel=1e-3)
    assert figures["idd_off_na"] == pytest.approx(6.1, rel=1e-3)


@pytest.mark.parametrize("en, trim3, largest", [(0.2e-9, -0.7e-9, 0.7), (-0.9e-9, 0.4e-9, 0.9)])
def test_enable_pin_current_takes_the_largest(tmp_path, capsys, en, trim3, largest):
    figures = enable_figures(tmp_path, capsys, pins={"i(ven)": en, "i(vt3)": trim3})
    assert figures["pin_current_off_na"] == pytest.approx(largest, rel=1e-3)


def test_enable_leaves_out_the_edges(tmp_path, capsys):
    # one sample on the rising edge, EN at a quarter of VDD, while the gates draw 24 nA
    time, vout, idd, en = enable_case()
    en[np.searchsorted(time, 25e-3) - 1] = 0.3
    write_enable(tmp_path, time, vout, idd, en, edge=24e-9)
    post.enable(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["en_off_na"]) == pytest.approx(0, abs=1e-6)
    assert float(figures["idd_off_na"]) == pytest.approx(5, rel=1e-3)


def test_enable_refuses_a_missing_pin(tmp_path):
    write_enable(tmp_path, *enable_case(), drop="i(vt2)")
    with pytest.raises(ValueError, match=r"no column i\(vt2\)"):
        post.enable(tmp_path)


def test_enable_refuses_a_garbled_entry(tmp_path):
    write_enable(tmp_path, *enable_case())
    path = tmp_path / "enable.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace(lines[100].split()[6], "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="not a number"):
        post.enable(tmp_path)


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


def write_startup(folder, time, vout, common, vdd=1.08):
    header = "time v(outp) v(outn) v(inp_src) v(inn_src) i(vsup) v(vdd)"
    rows = np.column_stack([time, common + vout / 2, common - vout / 2, 0.54 + 0.025 + 0 * time,
                            0.54 - 0.025 + 0 * time, 0 * time, np.minimum(vdd, time / 1e-3 * vdd)])
    np.savetxt(folder / "startup.dat", rows, header=header, comments="")


def startup_figures(folder, capsys):
    post.startup(folder)
    return {key: float(value) for key, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# startup post step
@pytest.mark.parametrize("offset", [0.0, 0.012, -0.012])
def test_startup_with_offset_has_started(tmp_path, capsys, offset):
    time = np.linspace(0, 30e-3, 3001)
    vout = (0.05 + offset) * (1 - np.exp(-np.maximum(time - 1e-3, 0) / 0.5e-3))
    write_startup(tmp_path, time, vout, 0.7 + 0 * time)
    figures = startup_figures(tmp_path, capsys)
    assert figures["settle_ms"] == pytest.approx(1 + 0.5 * np.log(100), rel=0.02)


@pytest.mark.parametrize("vout, common", [(0.0, 0.7), (0.05, 1.05), (0.05, 0.02), (0.5, 0.7)])
def test_startup_dead_filter_counts_whole_record(tmp_path, capsys, vout, common):
    time = np.linspace(0, 30e-3, 3001)
    write_startup(tmp_path, time, vout + 0 * time, common + 0 * time)
    assert startup_figures(tmp_path, capsys)["settle_ms"] == pytest.approx(30, rel=1e-6)


def write_psrr(folder, output_amplitude, ripple=5e-3, ac_text=None):
    time = np.linspace(0, 15e-3, 15001)
    vdd = 1.2 + ripple * np.sin(2 * np.pi * 1e3 * time)
    vout = output_amplitude * np.sin(2 * np.pi * 1e3 * time + 0.3)
    rows = np.column_stack([time, 0.7 + vout / 2, 0.7 - vout / 2, vdd])
    np.savetxt(folder / "psrr.dat", rows, header="time v(outp) v(outn) v(vdd)", comments="")
    if ac_text is None:
        ac_text = "psrr_1k_db = 7.0000000000e+01\ngain_1k = 7.0000000000e-01\n"
    (folder / "psrr_ac.txt").write_text(ac_text)


def psrr_figures(folder, capsys):
    post.psrr(folder)
    return {key: float(value) for key, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


SAMPLED_COLUMNS = ("v(trk)", "v(holdp)", "v(holdn)", "v(xdut.yp)", "v(xdut.yn)")
FIXED_COLUMNS = ("v(outp)", "v(outn)", "v(xdut.yp)", "v(xdut.yn)")


def tone(time):
    return 0.015 * np.sin(2 * np.pi * 250 * time)


def sampled_record(held_diff=0.0, held_common=0.0, kick=0.0, stop=7e-3):
    # gate closed from the start, first opening at 2.0625 ms, then 8 kS/s with 62.5 us of tracking
    period, track, edge = 125e-6, 62.5e-6, 10e-9
    opens = 2e-3 + track + period * np.arange(int((stop - 2e-3) / period) + 1)
    corners = np.concatenate([opens, opens + edge, opens - track + period, opens - track + period + edge])
    time = np.unique(np.concatenate([np.arange(0, stop, 1e-6), corners[corners < stop], [stop]]))
    phase = np.mod(time - 2e-3, period)
    trk = np.where(time < 2e-3 + track, 1.2,
                   np.interp(phase, [0, edge, track, track + edge, period], [0, 1.2, 1.2, 0, 0]))
    y = 0.4 + 0 * time
    return {"time": time, "v(trk)": trk,
            "v(holdp)": 0.65 + tone(time) + held_common + held_diff / 2,
            "v(holdn)": 0.65 - tone(time) + held_common - held_diff / 2,
            "v(xdut.yp)": y + kick / 2, "v(xdut.yn)": y - kick / 2}


def fixed_record(stop=7e-3):
    # a coarser grid than the sampled runs, so that the fixed-load waveforms are interpolated
    time = np.linspace(0, stop, 1751)
    return {"time": time, "v(outp)": 0.65 + tone(time), "v(outn)": 0.65 - tone(time),
            "v(xdut.yp)": 0.4 + 0 * time, "v(xdut.yn)": 0.4 + 0 * time}


def write_record(folder, case, record, columns):
    rows = np.column_stack([record["time"], *(record[name] for name in columns)])
    np.savetxt(folder / f"sampling_{case}.dat", rows, header=" ".join(("time",) + columns), comments="")


def write_sampling(folder, reset, keep, fixed=None):
    write_record(folder, "fixed", fixed or fixed_record(), FIXED_COLUMNS)
    write_record(folder, "reset", reset, SAMPLED_COLUMNS)
    write_record(folder, "keep", keep, SAMPLED_COLUMNS)


def sampling_figures(folder, capsys):
    post.sampling(folder)
    return {key: float(value) for key, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# psrr post step
def test_psrr_transient_matches_known_ratio(tmp_path, capsys):
    write_psrr(tmp_path, 0.7 * 5e-3 * 10 ** (-70 / 20))
    figures = psrr_figures(tmp_path, capsys)
    assert figures["psrr_tran_1k_db"] == pytest.approx(70, abs=0.01)
    assert figures["psrr_tran_error_db"] == pytest.approx(0, abs=0.01)


def test_psrr_twice_the_output_is_6_db_worse(tmp_path, capsys):
    write_psrr(tmp_path, 2 * 0.7 * 5e-3 * 10 ** (-70 / 20))
    figures = psrr_figures(tmp_path, capsys)
    assert figures["psrr_tran_1k_db"] == pytest.approx(70 - 20 * np.log10(2), abs=0.01)
    assert figures["psrr_tran_error_db"] == pytest.approx(20 * np.log10(2), abs=0.01)


@pytest.mark.parametrize("ac_text, message", [
    ("psrr_1k_db = 7.0e+01\n", "no gain_1k"),
    ("psrr_1k_db = 7.0e+01\ngain_1k = seven\n", "line 2"),
    ("psrr_1k_db 70\ngain_1k = 7.0e-01\n", "line 1"),
])
def test_psrr_refuses_garbled_ac_figures(tmp_path, ac_text, message):
    write_psrr(tmp_path, 1e-6, ac_text=ac_text)
    with pytest.raises(ValueError, match=message):
        post.psrr(tmp_path)


def test_psrr_refuses_missing_files(tmp_path):
    write_psrr(tmp_path, 1e-6)
    (tmp_path / "psrr_ac.txt").unlink()
    with pytest.raises(ValueError, match="no such file"):
        post.psrr(tmp_path)


def test_psrr_refuses_silent_output(tmp_path):
    write_psrr(tmp_path, 0.0)
    with pytest.raises(ValueError, match="no 1 kHz tone"):
        post.psrr(tmp_path)


# sampling post step
def test_sampling_figures(tmp_path, capsys):
    write_sampling(tmp_path, sampled_record(held_diff=0.3e-3, held_common=2e-3, kick=0.5e-3),
                   sampled_record(held_diff=-0.1e-3, held_common=-1e-3, kick=0.2e-3))
    figures = sampling_figures(tmp_path, capsys)
    # the fixed-load grid is coarse, so allow the linear interpolation of a 250 Hz tone
    assert figures["error_reset_mv"] == pytest.approx(0.3, abs=2e-3)
    assert figures["error_keep_mv"] == pytest.approx(0.1, abs=2e-3)
    assert figures["cm_reset_mv"] == pytest.approx(2, abs=2e-3)
    assert figures["cm_keep_mv"] == pytest.approx(1, abs=2e-3)
    assert figures["y_kick_reset_mv"] == pytest.approx(0.5, rel=1e-6)
    assert figures["y_kick_keep_mv"] == pytest.approx(0.2, rel=1e-6)


@pytest.mark.parametrize("reset, keep", [(3e-3, 1e-3), (1e-3, 3e-3)])
def test_sampling_worst_common_mode_of_both_cases(tmp_path, capsys, reset, keep):
    write_sampling(tmp_path, sampled_record(held_common=reset), sampled_record(held_common=-keep))
    assert sampling_figures(tmp_path, capsys)["cm_error_mv"] == pytest.approx(3, abs=2e-3)


@pytest.mark.parametrize("first, last", [(0.8e-3, 0.2e-3), (0.2e-3, 0.8e-3)])
def test_sampling_worst_sample(tmp_path, capsys, first, last):
    # an error at one opening only, early or late in the judged period
    record = sampled_record()
    for opening, size in ((3.0625e-3, first), (6.9375e-3, last)):
        near = np.abs(record["time"] - opening) < 1e-6
        record["v(holdp)"][near] += size
    write_sampling(tmp_path, record, sampled_record())
    figures = sampling_figures(tmp_path, capsys)
    assert figures["error_reset_mv"] == pytest.approx(0.8, abs=2e-3)
    assert figures["cm_reset_mv"] == pytest.approx(0.4, abs=2e-3)


def test_sampling_ignores_start_up(tmp_path, capsys):
    record = sampled_record()
    early = record["time"] < 2.5e-3
    record["v(holdp)"][early] += 5e-3
    record["v(xdut.yp)"][early] += 5e-3
    write_sampling(tmp_path, record, sampled_record())
    figures = sampling_figures(tmp_path, capsys)
    assert figures["error_reset_mv"] < 2e-3
    assert figures["y_kick_reset_mv"] == pytest.approx(0, abs=1e-9)


def test_sampling_refuses_missing_case(tmp_path):
    write_sampling(tmp_path, sampled_record(), sampled_record())
    (tmp_path / "sampling_keep.dat").unlink()
    with pytest.raises(ValueError, match="no such file"):
        post.sampling(tmp_path)


def test_sampling_refuses_gate_that_never_opens(tmp_path):
    record = sampled_record()
    record["v(trk)"][:] = 0.0
    write_sampling(tmp_path, record, sampled_record())
    with pytest.raises(ValueError, match="gate openings"):
        post.sampling(tmp_path)


def test_sampling_refuses_short_record(tmp_path):
    write_sampling(tmp_path, sampled_record(stop=3.5e-3), sampled_record(stop=3.5e-3), fixed_record(stop=3.5e-3))
    with pytest.raises(ValueError, match="shorter than"):
        post.sampling(tmp_path)


def test_sampling_refuses_runs_of_unequal_length(tmp_path):
    write_sampling(tmp_path, sampled_record(stop=6e-3), sampled_record())
    with pytest.raises(ValueError, match="the record ends"):
        post.sampling(tmp_path)


def test_sampling_refuses_garbled_file(tmp_path):
    write_sampling(tmp_path, sampled_record(), sampled_record())
    path = tmp_path / "sampling_fixed.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace(lines[100].split()[2], "garbled")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="not a number"):
        post.sampling(tmp_path)


# inputs post step
EN_SHARES = (0, 0.1, 0.2, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.8, 0.9, 1,
             0.9, 0.8, 0.7, 0.65, 0.6, 0.55, 0.5, 0.45, 0.4, 0.35, 0.3, 0.2, 0.1, 0)


def write_en_steps(folder, drawn, shares=EN_SHARES, en_pin=None, drop=None, vdd=1.2):
    # drawn(index, share): supply current at each 2 ms step; en_pin: current drawn from EN
    time, en, supply = [], [], []
    for index, share in enumerate(shares):
        step = 2e-3 * index + np.linspace(10e-6, 2e-3, 100)
        time.append(step)
        en.append(share * vdd + 0 * step)
        supply.append(drawn(index, share) + 0 * step)
    time, en, supply = np.concatenate(time), np.concatenate(en), np.concatenate(supply)
    names = ["i(ven)", "i(vt0)", "i(vt1)", "i(vt2)", "i(vt3)"]
    pins = [-(en_pin or 0.0) + 0 * time] + [0 * time] * 4
    header = ["time", "v(en)", "v(vdd)", "i(vsup)", *names]
    columns = [time, en, vdd + 0 * time, -supply, *pins]
    if drop:
        index = header.index(drop)
        del header[index], columns[index]
    np.savetxt(folder / "inputs_en.dat", np.column_stack(columns), header=" ".join(header), comments="")


def en_figures(folder, capsys, drawn, **options):
    write_en_steps(folder, drawn, **options)
    post.en_levels(folder)
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def switched(on=400e-9, off=2e-9, extra=None):
    # on from 0.6 VDD up, off again below 0.45 VDD on the way down; extra: {step index: current}
    extra = extra or {}

    def drawn(index, share):
        if index in extra:
            return extra[index]
        going_up = index <= EN_SHARES.index(1)
        return on if share >= (0.6 if going_up else 0.45) else off
    return drawn


def test_en_levels_figures(tmp_path, capsys):
    # 430 nA at 0.5 VDD on the way down is 7.5% over EN at VDD
    figures = en_figures(tmp_path, capsys, switched(extra={EN_SHARES.index(1) + 7: 430e-9}))
    assert figures["en_idd_on_na"] == pytest.approx(400, rel=1e-6)
    assert figures["en_down_50_na"] == pytest.approx(430, rel=1e-6)
    assert figures["en_up_50_na"] == pytest.approx(2, rel=1e-6)
    assert figures["en_idd_excess_pct"] == pytest.approx(7.5, rel=1e-6)
    assert figures["en_on_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["en_off_na"] == pytest.approx(2, rel=1e-6)


@pytest.mark.parametrize("up, down", [(3e-9, 5e-9), (5e-9, 3e-9)])
def test_en_levels_off_takes_the_worse_way(tmp_path, capsys, up, down):
    extra = {EN_SHARES.index(0.3): up, len(EN_SHARES) - 1 - EN_SHARES[::-1].index(0.3): down}
    figures = en_figures(tmp_path, capsys, switched(extra=extra))
    assert figures["en_off_na"] == pytest.approx(5, rel=1e-6)


@pytest.mark.parametrize("up, down", [(396e-9, 404e-9), (408e-9, 398e-9)])
def test_en_levels_on_takes_the_worse_way(tmp_path, capsys, up, down):
    extra = {EN_SHARES.index(0.7): up, len(EN_SHARES) - 1 - EN_SHARES[::-1].index(0.7): down}
    figures = en_figures(tmp_path, capsys, switched(extra=extra))
    assert figures["en_on_error_pct"] == pytest.approx(max(abs(up / 400e-9 - 1), abs(down / 400e-9 - 1)) * 100,
                                                       rel=1e-6)


def test_en_levels_count_the_pin_by_magnitude(tmp_path, capsys):
    # EN returning 1.5 nA adds to the 2 nA from VDD
    figures = en_figures(tmp_path, capsys, switched(), en_pin=-1.5e-9)
    assert figures["en_off_na"] == pytest.approx(3.5, rel=1e-6)


def test_en_levels_see_an_oscillation(tmp_path, capsys):
    # a step whose mean is fine but whose last millisecond swings to twice the on current
    write_en_steps(tmp_path, switched())
    table = np.loadtxt(tmp_path / "inputs_en.dat", skiprows=1)
    step = EN_SHARES.index(1) + 6
    rows = np.nonzero((table[:, 0] > 2e-3 * step + 1.5e-3) & (table[:, 0] < 2e-3 * (step + 1)))[0]
    table[rows[::2], 3] = -800e-9
    header = (tmp_path / "inputs_en.dat").read_text().splitlines()[0]
    np.savetxt(tmp_path / "inputs_en.dat", table, header=header, comments="")
    post.en_levels(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["en_idd_excess_pct"]) == pytest.approx(100, rel=1e-6)


@pytest.mark.parametrize("shares, message", [
    (EN_SHARES[:15] + (0.5, 0.3, 0), "on the way up and on the way down"),
    ((0, 0.3, 0.7, 1, 0.7, 0.3, 0), "fewer than 12"),
    (EN_SHARES[:16] + (1,) + EN_SHARES[15:], "exactly one step"),
])
def test_en_levels_refuse_a_bad_staircase(tmp_path, shares, message):
    write_en_steps(tmp_path, lambda index, share: 1e-9, shares=shares)
    with pytest.raises(ValueError, match=message):
        post.en_levels(tmp_path)


def test_en_levels_refuse_a_missing_pin(tmp_path):
    write_en_steps(tmp_path, switched(), drop="i(vt3)")
    with pytest.raises(ValueError, match="i\\(vt3\\)"):
        post.en_levels(tmp_path)


def write_stage(folder, name, vin, threshold, rising=True, idd=lambda vin, vout: 0 * vin):
    vout = 0.6 * (1 + np.tanh((vin - threshold) / 4e-3))
    if not rising:
        vin, vout = vin[::-1], vout[::-1]
    rows = np.column_stack([vin, vin, vout, idd(vin, vout)])
    np.savetxt(folder / name, rows, header="v-sweep v(in) v(out) idd", comments="")


def test_pin_input_figures(tmp_path, capsys):
    # 12 nA at most while the output is high, 30 nA while it is low
    def idd(vin, vout):
        return np.where(vout > 0.6, 12e-9, 30e-9) * np.exp(-((vin - 0.6) / 0.1) ** 2)
    vin = np.linspace(0, 1.2, 601)
    write_stage(tmp_path, "pin_input_up.dat", vin, 0.70, idd=idd)
    write_stage(tmp_path, "pin_input_down.dat", vin, 0.52, rising=False, idd=idd)
    post.pin_input(tmp_path)
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert figures["vih_v"] == pytest.approx(0.70, abs=1e-4)
    assert figures["vil_v"] == pytest.approx(0.52, abs=1e-4)
    assert figures["vil_share"] == pytest.approx(0.52 / 1.2, abs=1e-4)
    assert figures["hysteresis_mv"] == pytest.approx(180, abs=0.2)
    assert figures["idd_high_max_na"] == pytest.approx(12, rel=1e-3)
    assert figures["idd_low_max_na"] == pytest.approx(30, rel=1e-3)
    assert figures["idd_max_na"] == pytest.approx(30, rel=1e-3)


def test_stage_refuses_a_sweep_the_wrong_way(tmp_path):
    write_stage(tmp_path, "up.dat", np.linspace(0, 1.2, 601), 0.70)
    with pytest.raises(ValueError, match="wrong way"):
        post.stage_sweep(tmp_path / "up.dat", rising=False)


def test_stage_refuses_an_output_that_never_switches(tmp_path):
    write_stage(tmp_path, "up.dat", np.linspace(0, 1.2, 601), 1.5)
    with pytest.raises(ValueError, match="switch exactly once"):
        post.stage_sweep(tmp_path / "up.dat", rising=True)


def test_stage_refuses_a_missing_current(tmp_path):
    write_stage(tmp_path, "up.dat", np.linspace(0, 1.2, 601), 0.70)
    text = (tmp_path / "up.dat").read_text().replace(" idd", " iother")
    (tmp_path / "up.dat").write_text(text)
    with pytest.raises(ValueError, match="idd"):
        post.stage_sweep(tmp_path / "up.dat", rising=True)


def write_response(path, f3db):
    # a second-order Butterworth response, whose -3 dB point is f3db
    freq = np.logspace(1, 5, 161)
    response = 1 / (1 - (freq / f3db) ** 2 + 1j * np.sqrt(2) * freq / f3db)
    np.savetxt(path, np.column_stack([freq, response.real, response.imag]),
               header="frequency v(outp,outn) v(outp,outn)", comments="")


def write_trim_sweep(path, shares, ib, ipin=1e-13, vdd=1.2):
    # one DC sweep of a TRIM pin: its level, VDD, I_B and the pin's current
    shares = np.asarray(shares, dtype=float)
    columns = [shares * vdd, np.full(shares.size, vdd), np.asarray(ib, dtype=float), np.full(shares.size, ipin)]
    np.savetxt(path, np.column_stack(columns), header="v-sweep v(vdd) ib ipin", comments="")


def write_inputs(folder, current, vdd=1.2):
    # current(pin, share, way): I_B at that point of that sweep
    up = np.round(np.arange(0, 0.5001, 0.05), 3)
    down = np.round(np.arange(1, 0.4999, -0.05), 3)
    for pin in range(4):
        write_trim_sweep(folder / f"inputs_trim{pin}_up.dat", up,
                         [current(pin, share, "up") for share in up], vdd=vdd)
        write_trim_sweep(folder / f"inputs_trim{pin}_down.dat", down,
                         [current(pin, share, "down") for share in down], vdd=vdd)
    write_en_steps(folder, switched())


def inputs_figures(folder, capsys):
    post.inputs(folder)
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def rail_current(pin, share, way):
    # the low branch up to VDD/2 on the way up, the high branch down to VDD/2 on the way down
    return (10e-9 if way == "up" else 12e-9) * (1 + 0.01 * pin)


def test_inputs_figures(tmp_path, capsys):
    # TRIM2 at 0.7 VDD 1% above its rail, TRIM1 at 0.3 VDD 0.4% below
    def current(pin, share, way):
        scale = {(2, 0.7): 1.01, (1, 0.3): 0.996}.get((pin, share), 1)
        return rail_current(pin, share, way) * scale
    write_inputs(tmp_path, current)
    figures = inputs_figures(tmp_path, capsys)
    assert figures["trim2_70_ib_na"] == pytest.approx(12.24 * 1.01, rel=1e-6)
    assert figures["trim0_50_up_ib_na"] == pytest.approx(10, rel=1e-6)
    assert figures["trim0_50_down_ib_na"] == pytest.approx(12, rel=1e-6)
    assert figures["trim_level_error_pct"] == pytest.approx(1.0, rel=1e-6)
    assert figures["trim_pin_current_na"] == pytest.approx(1e-4, rel=1e-6)
    assert figures["en_off_na"] == pytest.approx(2, rel=1e-6)


def test_inputs_refuse_a_pin_that_does_nothing(tmp_path):
    write_inputs(tmp_path, lambda pin, share, way: 10e-9)
    with pytest.raises(ValueError, match="same I_B"):
        post.inputs(tmp_path)


def test_inputs_refuse_a_sweep_that_lost_its_supply(tmp_path):
    # a fallback operating point reports the supply ramp's start: VDD at 0 V
    write_inputs(tmp_path, rail_current)
    write_trim_sweep(tmp_path / "inputs_trim2_up.dat", np.round(np.arange(0, 0.5001, 0.05), 3),
                     [10e-9] * 11, vdd=0.0)
    with pytest.raises(ValueError, match="VDD does not hold"):
        post.inputs(tmp_path)


def test_inputs_refuse_a_sweep_without_the_level(tmp_path):
    write_inputs(tmp_path, rail_current)
    write_trim_sweep(tmp_path / "inputs_trim1_down.dat", [1.0, 0.9, 0.8, 0.5], [12e-9] * 4)
    with pytest.raises(ValueError, match="0.7 VDD"):
        post.inputs(tmp_path)


def test_inputs_refuse_a_missing_case(tmp_path):
    write_inputs(tmp_path, rail_current)
    (tmp_path / "inputs_trim3_up.dat").unlink()
    with pytest.raises(ValueError, match="no such file"):
        post.inputs(tmp_path)

