"""Figures that the sign-off benches compute from the waveforms their decks write."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import measure

OUT = ("v(outp)", "v(outn)")
SOURCE = ("v(inp_src)", "v(inn_src)")
STARTED_GAIN_ERROR = 0.5
STARTED_RAIL = 0.1

# current sources of the supply and of the input pins in benches/pins.spice
SUPPLY = "i(vsup)"
INPUTS = {"en": "i(ven)", "trim0": "i(vt0)", "trim1": "i(vt1)", "trim2": "i(vt2)", "trim3": "i(vt3)"}

# sampling bench: the deck's tone, the periods judged, and the instants around each gate opening
SAMPLING_TONE = 250.0
SAMPLING_PERIODS = 1
SAMPLES_AT_LEAST = 8
SAMPLE_BEFORE_OPEN = 20e-9
SAMPLE_AFTER_OPEN = 100e-9
HOLD = ("v(holdp)", "v(holdn)")
Y = ("v(xdut.yp)", "v(xdut.yn)")

# inputs bench: the last part of each EN step is judged, EN steps that must give one state,
# and the TRIM pin levels (percent of VDD) with the rail each must equal
EN_JUDGED = 1e-3
EN_STEP_MOVES = 1e-3
EN_LEVELS_AT_LEAST = 12
EN_ON_SHARE = 0.7
EN_OFF_SHARE = 0.3
SHARE_TOLERANCE = 0.005
TRIM_PINS = 4
TRIM_SWEEPS = {"up": (0.0, 0.3), "down": (1.0, 0.7)}
TRIM_HALF = 0.5
TRIM_RAIL_STEP_AT_LEAST = 0.01
TRIM_COLUMNS = ("v-sweep", "v(vdd)", "ib", "ipin")
SUPPLY_HELD = 1e-3
STAGE = ("v(in)", "v(out)", "idd")


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set: run this from a sign-off bench")
    return Path(folder)


def say(name, value):
    if not math.isfinite(value):
        raise SystemExit(f"{name} is not a number ({value})")
    print(f"{name} = {value:.6g}")


def difference(table, pair):
    return table[pair[0]] - table[pair[1]]


def lowpass(folder):
    table = measure.read_table(folder / "lowpass.dat")
    time, vout, vin = table["time"], difference(table, OUT), difference(table, SOURCE)

    # two periods of 100 Hz at the end of the record, which hold 200 of 10 kHz
    gain = {}
    for freq, periods in ((100.0, 2), (10e3, 200)):
        gain[freq] = abs(measure.tone(time, vout, freq, periods)) / abs(measure.tone(time, vin, freq, periods))
    say("pass_gain_db", 20 * math.log10(gain[100.0]))
    say("stop_atten_db", 20 * math.log10(gain[100.0] / gain[10e3]))


def response_f3db(path):
    table = measure.read_table(path)
    return measure.f3db(table["frequency"], table["v(outp,outn)"])


def trim(folder):
    supplies = ("108", "120", "132")
    cutoff = {name: response_f3db(folder / f"trim_{name}.dat") for name in (*supplies, "0c", "27c", "70c")}
    for name, value in cutoff.items():
        say(f"f3db_{name}_hz", value)

    # the code is held; temperature runs at the corner's own supply
    say("f3db_hz", measure.worst([cutoff[name] for name in supplies], 1000.0))
    say("drift_pct", measure.drift_pct([cutoff["0c"], cutoff["70c"]], cutoff["27c"]))


def thd(folder):
    for name, figure in (("thd60", "thd_pct"), ("thd100", "thd100_pct")):
        table = measure.read_table(folder / f"{name}.dat")
        say(figure, measure.thd(table["time"], difference(table, OUT), 250.0, 4))


def startup(folder):
    table = measure.read_table(folder / "startup.dat")
    time, vout, vin = table["time"], difference(table, OUT), difference(table, SOURCE)
    common = 0.5 * (table[OUT[0]] + table[OUT[1]])

    # A filter that ends on the wrong value has not started, whatever it settles to. With
    # mismatch the output sits off the 50 mV input by its offset (7.8 mV sigma at tt), so half
    # of the input either way is allowed, and the common mode must be off both rails.
    final_gain = np.mean(vout[-20:]) / np.mean(vin[-20:])
    say("final_gain", final_gain)
    level = np.mean(common[-20:])
    started = abs(final_gain - 1.0) <= STARTED_GAIN_ERROR
    started &= STARTED_RAIL < level < np.max(table["v(vdd)"]) - STARTED_RAIL
    if not started:
        say("settle_ms", (time[-1] - time[0]) * 1e3)
        return
    settle = max(measure.settling_time(time, vout, 0.01), measure.settling_time(time, common, 0.01))
    say("settle_ms", settle * 1e3)


def enable(folder):
    table = measure.read_table(folder / "enable.dat")
    missing = [name for name in ("time", *OUT, "v(en)", SUPPLY, *INPUTS.values()) if name not in table]
    if missing:
        raise ValueError(f"enable.dat has no column {', '.join(missing)}")
    time, vout = table["time"], difference(table, OUT)
    common = 0.5 * (table[OUT[0]] + table[OUT[1]])
    level = table["v(en)"] / np.max(table["v(en)"])
    enabled = level > 0.5

    # the low window is found from EN itself, so the deck's timing needs no copy here
    falls = np.nonzero(enabled[:-1] & ~enabled[1:])[0]
    rises = np.nonzero(~enabled[:-1] & enabled[1:])[0]
    rises = rises[rises > falls[0]] if falls.size else rises
    if falls.size != 1 or rises.size != 1:
        raise ValueError("EN must fall once after start-up and rise once again")
    off, on = time[falls[0] + 1], time[rises[0] + 1]

    # Currents are averaged up to the start of each EN edge. A sample taken on the edge carries
    # the charging current of every gate on EN, a few pA once spread over the window.
    high_end = time[np.nonzero(level[: falls[0] + 1] >= 0.99)[0][-1]]
    low_end = time[np.nonzero(level[: rises[0] + 1] <= 0.01)[0][-1]]

    def window(start, stop):
        inside = (time >= start) & (time < stop)
        if np.count_nonzero(inside) < 3:
            raise ValueError(f"fewer than 3 points from {start} to {stop} s")
        return inside

    def mean(values, start, stop):
        inside = window(start, stop)
        return np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0])

    # Sources report the current into their positive node, so a pin draws minus that. A pin held
    # low can return current that VDD already delivered, so the total adds input pins by magnitude.
    def drawn(start, stop):
        inputs = {name: -mean(table[column], start, stop) for name, column in INPUTS.items()}
        total = -mean(table[SUPPLY], start, stop) + sum(abs(value) for value in inputs.values())
        return total, inputs

    idd_on, _ = drawn(high_end - 2e-3, high_end)
    idd_off, inputs_off = drawn(low_end - 2e-3, low_end)
    idd_end, _ = drawn(time[-1] - 2e-3, np.inf)
    say("idd_on_na", 1e9 * idd_on)
    say("vdd_off_na", -1e9 * mean(table[SUPPLY], low_end - 2e-3, low_end))
    for name, value in inputs_off.items():
        say(f"{name}_off_na", 1e9 * value)
    say("pin_current_off_na", 1e9 * max(abs(value) for value in inputs_off.values()))
    say("idd_off_na", 1e9 * idd_off)
    say("idd_restart_pct", 100 * abs(idd_end / idd_on - 1))

    # back to the outputs held before EN fell; a record that ends outside the band counts in full
    after = time >= on
    settle = 0.0
    for values in (vout, common):
        final = mean(values, off - 2e-3, off)
        if abs(values[-1] - final) > 0.01 * abs(final):
            settle = time[-1] - on
            break
        settle = max(settle, measure.settling_time(time[after], values[after], 0.01, final=final))
    say("resettle_ms", settle * 1e3)


def read_figures(path):
    """Lines of 'name = value' as ngspice's print writes them."""
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise ValueError(f"{path}, line {number}: not a 'name = number' line") from None
        if not equals or not math.isfinite(figures[name.strip()]):
            raise ValueError(f"{path}, line {number}: not a 'name = number' line")
    return figures


def psrr(folder):
    figures = read_figures(folder / "psrr_ac.txt")
    for name in ("psrr_1k_db", "gain_1k"):
        if name not in figures:
            raise ValueError(f"psrr_ac.txt holds no {name}")

    # eight periods of the 1 kHz ripple at the end of the record, against the same tone on VDD
    table = measure.read_table(folder / "psrr.dat")
    time = table["time"]
    ripple = abs(measure.tone(time, table["v(vdd)"], 1e3, 8))
    output = abs(measure.tone(time, difference(table, OUT), 1e3, 8))
    if ripple == 0 or output == 0:
        raise ValueError("no 1 kHz tone on VDD or at the output")
    tran_db = 20 * math.log10(figures["gain_1k"] * ripple / output)
    say("psrr_tran_1k_db", tran_db)
    say("psrr_tran_error_db", abs(tran_db - figures["psrr_1k_db"]))


def falling_edges(time, clock):
    # the 50% crossings, interpolated between the two points around each one
    level = 0.5 * np.max(clock)
    high = clock > level
    index = np.nonzero(high[:-1] & ~high[1:])[0]
    fraction = (clock[index] - level) / (clock[index] - clock[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def sampling(folder):
    fixed = measure.read_table(folder / "sampling_fixed.dat")
    worst_common = []
    for case in ("reset", "keep"):
        table = measure.read_table(folder / f"sampling_{case}.dat")
        time = table["time"]
        if abs(time[-1] - fixed["time"][-1]) > 1e-9:
            raise ValueError(f"{case}: the record ends at {time[-1]:.6g} s, the fixed-load one at {fixed['time'][-1]:.6g} s")

        # every gate opening in the last whole tone periods
        start = time[-1] - SAMPLING_PERIODS / SAMPLING_TONE
        if start < max(time[0], fixed["time"][0]):
            raise ValueError(f"{case}: record is shorter than {SAMPLING_PERIODS} periods of {SAMPLING_TONE:g} Hz")
        opens = falling_edges(time, table["v(trk)"])
        opens = opens[(opens >= start) & (opens + SAMPLE_AFTER_OPEN <= time[-1])]
        if opens.size < SAMPLES_AT_LEAST:
            raise ValueError(f"{case}: {opens.size} gate openings in the last {SAMPLING_PERIODS} tone periods, "
                             f"at least {SAMPLES_AT_LEAST} needed")

        # the hold capacitors against the fixed-load outputs at the same instants
        instants = np.concatenate([opens - SAMPLE_BEFORE_OPEN, opens + SAMPLE_AFTER_OPEN])
        held = {name: np.interp(instants, time, table[name]) for name in HOLD}
        load = {name: np.interp(instants, fixed["time"], fixed[name]) for name in OUT}
        error = difference(held, HOLD) - difference(load, OUT)
        common = 0.5 * (held[HOLD[0]] + held[HOLD[1]]) - 0.5 * (load[OUT[0]] + load[OUT[1]])
        say(f"error_{case}_mv", 1e3 * np.max(np.abs(error)))
        say(f"cm_{case}_mv", 1e3 * np.max(np.abs(common)))
        worst_common.append(np.max(np.abs(common)))

        # kick-back into Y over the same periods, the fixed-load Y taken at the sampled run's steps
        window = time >= start
        kick = difference(table, Y)[window] - np.interp(time[window], fixed["time"], difference(fixed, Y))
        say(f"y_kick_{case}_mv", 1e3 * np.max(np.abs(kick)))

    say("cm_error_mv", 1e3 * max(worst_common))


def en_steps(time, en, vdd):
    """(share of VDD, first index, last index) of each level that EN holds for EN_JUDGED or longer."""
    moving = np.abs(np.diff(en)) > EN_STEP_MOVES * vdd
    edges = np.concatenate([[0], np.nonzero(moving)[0] + 1, [len(en)]])
    steps = []
    for first, stop in zip(edges[:-1], edges[1:]):
        if stop - first < 2 or time[stop - 1] - time[first] < EN_JUDGED:
            continue
        steps.append((float(np.median(en[first:stop])) / vdd, first, stop - 1))
    return steps


def en_levels(folder):
    table = measure.read_table(folder / "inputs_en.dat")
    missing = [name for name in ("time", "v(en)", "v(vdd)", SUPPLY, *INPUTS.values()) if name not in table]
    if missing:
        raise ValueError(f"inputs_en.dat has no column {', '.join(missing)}")
    time = table["time"]
    vdd = float(np.max(table["v(vdd)"]))
    if vdd <= 0:
        raise ValueError("inputs_en.dat: VDD never rises")

    # Sources report the current into their positive node, so a pin draws minus that. As in the
    # enable figures, the input pins add by magnitude.
    supply = -table[SUPPLY]
    pins = [-table[column] for column in INPUTS.values()]
    steps = en_steps(time, table["v(en)"], vdd)
    if len({round(share, 3) for share, _, _ in steps}) < EN_LEVELS_AT_LEAST:
        raise ValueError(f"EN holds fewer than {EN_LEVELS_AT_LEAST} different levels")

    mean_drawn, peak_drawn, pin_drawn = [], [], []
    for share, first, last in steps:
        inside = (time >= time[last] - EN_JUDGED) & (time <= time[last])
        span = time[inside][-1] - time[inside][0]
        average = lambda values: np.trapezoid(values[inside], time[inside]) / span
        mean_drawn.append(average(supply) + sum(abs(average(values)) for values in pins))
        pin_drawn.append(max(abs(average(values)) for values in pins))
        peak_drawn.append(np.max(supply[inside] + sum(np.abs(values[inside]) for values in pins)))

    top = [index for index, (share, _, _) in enumerate(steps) if share > 1 - SHARE_TOLERANCE]
    if len(top) != 1:
        raise ValueError("EN must reach VDD in exactly one step")
    idd_on = mean_drawn[top[0]]
    say("en_idd_on_na", 1e9 * idd_on)
    for index, (share, _, _) in enumerate(steps):
        way = "up" if index <= top[0] else "down"
        say(f"en_{way}_{round(100 * share)}_na", 1e9 * mean_drawn[index])
    say("en_idd_excess_pct", 100 * (max(peak_drawn) / idd_on - 1))
    say("en_pin_current_na", 1e9 * max(pin_drawn))

    # EN at 0.7 and 0.3 VDD, reached from below and from above
    for name, share_wanted in (("on", EN_ON_SHARE), ("off", EN_OFF_SHARE)):
        found = [index for index, (share, _, _) in enumerate(steps) if abs(share - share_wanted) < SHARE_TOLERANCE]
        if not any(index < top[0] for index in found) or not any(index > top[0] for index in found):
            raise ValueError(f"EN must stand at {share_wanted:g} VDD on the way up and on the way down")
        if name == "on":
            say("en_on_error_pct", 100 * max(abs(mean_drawn[index] / idd_on - 1) for index in found))
        else:
            say("en_off_na", 1e9 * max(mean_drawn[index] for index in found))


def stage_sweep(path, rising):
    """The input at which the stage's output crosses VDD/2, VDD, and the sweep's table."""
    table = measure.read_table(path)
    missing = [name for name in STAGE if name not in table]
    if missing:
        raise ValueError(f"{path.name} has no column {', '.join(missing)}")
    vin, vout = table[STAGE[0]], table[STAGE[1]]
    if rising != (vin[-1] > vin[0]):
        raise ValueError(f"{path.name}: the sweep runs the wrong way")
    vdd = max(vin[0], vin[-1])
    high = vout > vdd / 2
    switches = np.nonzero(high[:-1] != high[1:])[0]
    if switches.size != 1 or high[-1] != rising:
        raise ValueError(f"{path.name}: the stage output must follow the input and switch exactly once")
    index = switches[0]
    fraction = (vdd / 2 - vout[index]) / (vout[index + 1] - vout[index])
    return vin[index] + fraction * (vin[index + 1] - vin[index]), vdd, table


def pin_input(folder):
    vih, vdd, up = stage_sweep(folder / "pin_input_up.dat", rising=True)
    vil, _, down = stage_sweep(folder / "pin_input_down.dat", rising=False)
    say("vih_v", vih)
    say("vil_v", vil)
    say("vih_share", vih / vdd)
    say("vil_share", vil / vdd)
    say("hysteresis_mv", 1e3 * (vih - vil))

    # the stage's own current with the output high (the IP on) and low, over both sweeps
    out = np.concatenate([up[STAGE[1]], down[STAGE[1]]])
    idd = np.concatenate([up[STAGE[2]], down[STAGE[2]]])
    say("idd_high_max_na", 1e9 * np.max(idd[out > vdd / 2]))
    say("idd_low_max_na", 1e9 * np.max(idd[out <= vdd / 2]))
    say("idd_max_na", 1e9 * np.max(idd))


def trim_sweep(path):
    """I_B and the pin's current against the pin's share of VDD, from one DC sweep of a TRIM pin."""
    table = measure.read_table(path)
    missing = [name for name in TRIM_COLUMNS if name not in table]
    if missing:
        raise ValueError(f"{path.name} has no column {', '.join(missing)}")
    vdd = table["v(vdd)"]
    if vdd[0] < 0.5 or np.max(np.abs(vdd / vdd[0] - 1)) > SUPPLY_HELD:
        raise ValueError(f"{path.name}: VDD does not hold through the sweep (an operating point fell back)")
    return table["v-sweep"] / vdd[0], table["ib"], table["ipin"]


def at_share(shares, values, share, name):
    found = np.nonzero(np.abs(shares - share) < SHARE_TOLERANCE)[0]
    if found.size != 1:
        raise ValueError(f"{name}: the sweep has no single point at {share:g} VDD")
    return float(values[found[0]])


def inputs(folder):
    # TRIM pins between the rails against the rail each stands for
    errors, pin_currents = [], []
    for pin in range(TRIM_PINS):
        currents = {}
        for way, (rail, level) in TRIM_SWEEPS.items():
            name = f"inputs_trim{pin}_{way}.dat"
            shares, ib, ipin = trim_sweep(folder / name)
            currents[rail] = at_share(shares, ib, rail, name)
            currents[level] = at_share(shares, ib, level, name)
            currents[(way, TRIM_HALF)] = at_share(shares, ib, TRIM_HALF, name)
            errors.append(abs(currents[level] / currents[rail] - 1))
            pin_currents.append(float(np.max(np.abs(ipin))))
        if abs(currents[1.0] / currents[0.0] - 1) < TRIM_RAIL_STEP_AT_LEAST:
            raise ValueError(f"TRIM{pin} at VDD and at VSS give the same I_B")
        for share in (0.0, 0.3, 0.7, 1.0):
            say(f"trim{pin}_{round(100 * share)}_ib_na", 1e9 * currents[share])
        for way in TRIM_SWEEPS:
            say(f"trim{pin}_50_{way}_ib_na", 1e9 * currents[(way, TRIM_HALF)])
    say("trim_level_error_pct", 100 * max(errors))
    say("trim_pin_current_na", 1e9 * max(pin_currents))

    en_levels(folder)


def main(argv):
    figures = {"lowpass": lowpass, "trim": trim, "thd": thd, "startup": startup, "enable": enable,
               "sampling": sampling, "psrr": psrr, "inputs": inputs,
               "pin_input": pin_input}
    if len(argv) != 1 or argv[0] not in figures:
        raise SystemExit(f"usage: python3 -m asclowpass.post {{{','.join(figures)}}}")
    try:
        figures[argv[0]](run_folder())
    except ValueError as error:
        raise SystemExit(f"{argv[0]}: {error}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
