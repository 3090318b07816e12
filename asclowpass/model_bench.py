"""Command bench: block runs at the corner, the model built from them, and the model against the IP."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, model

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
TOP = ROOT / "ip" / "asclowpass.spice"
OFFSET_COPIES = 32
NUMBER = r"([-+0-9.eE]+)"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{name} is not set: run this as the sign-off bench 'model'")
    return value


def say(name, value):
    if not math.isfinite(value):
        raise SystemExit(f"{name} is not a number ({value})")
    print(f"{name} = {value:.6g}")


# decks

def expand(path, cells, seen=()):
    """A deck with its .include lines inlined; the cells that signoff supplies are dropped."""
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            target = (path.parent / words[1]).resolve()
            if target.parent == TOP.parent and target.stem in cells:
                continue
            if target in seen:
                raise ValueError(f"{target} includes itself")
            lines.extend(expand(target, cells, (*seen, target)))
        else:
            lines.append(line)
    return lines


def subckt_names(netlist):
    return {match.lower() for match in re.findall(r"^\.subckt\s+(\S+)", netlist.read_text(), re.M | re.I)}


def write_deck(folder, name, body, header, netlist, params, extra=()):
    """The run deck: title, corner header, signoff's cells, the body and the last word on params."""
    cells = subckt_names(netlist)
    lines = expand(body, cells)
    deck = [lines[0], f".include {header}", f".include {netlist}"]
    deck += [line for line in expand(TOP, cells)[1:]]
    deck += list(extra)
    body_lines = [line for line in lines[1:] if line.strip().lower() != ".end"]
    deck += body_lines
    deck += [f".param {key}={value}" for key, value in params.items()]
    deck.append(".end")
    path = folder / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


def ngspice(folder, deck, fallback_fails=True):
    log = folder / f"{deck.stem}.log"
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, timeout=1800)
    text = log.read_text()
    if fell_back(text):
        # the caller that retries takes the text back, whatever followed the fallback
        if not fallback_fails:
            return text
        raise SystemExit(f"an operating point in {deck.name} fell back to ngspice's transient op, see {log}")
    if result.returncode != 0 or re.search(r"^\s*(Error|error):", text, re.M):
        raise SystemExit(f"ngspice failed on {deck.name}, see {log}")
    return text


def fell_back(text):
    """ngspice's transient op starts from the sources' values at time zero, where the supply ramp
    of the pins is at 0 V, so a point found that way is no operating point of the blocks."""
    return "Transient op started" in text


# Shunts to try, in this order, on a block deck whose operating point fell back: the signoff
# options' own (None), then others. The signoff options' shunt comes first because the whole IP
# runs with it: with 1e12 ohm first, every corner converged at once but model_agreement read 0.18
# to 0.52% against 0.04 to 0.12%. Which shunt lets gmin and source stepping through changes
# from corner to corner (doc/design_notes.rst, Leakage-held nodes of the input stage); a point
# that converges with any of them is an operating point of the same circuit.
SHUNT_RETRIES = (None, "1e14", "1e12", "1e15")


def ngspice_converged(folder, name, body, header, netlist, params, extra):
    """Run a block deck, again with the next shunt while an operating point falls back."""
    for shunt in SHUNT_RETRIES:
        options = [] if shunt is None else [f".option rshunt={shunt}"]
        deck_name = name if shunt is None else f"{name}_rshunt_{shunt}"
        deck = write_deck(folder, deck_name, body, header, netlist, params, extra=[*options, *extra])
        text = ngspice(folder, deck, fallback_fails=False)
        if not fell_back(text):
            return text
    raise SystemExit(f"every operating point attempt of {name} fell back to ngspice's transient op, "
                     f"with the shunts {SHUNT_RETRIES}; see {folder}")


def printed(text, name):
    matches = re.findall(rf"^\s*{name}\s*=\s*{NUMBER}\s*$", text, re.M)
    if not matches:
        raise SystemExit(f"no line '{name} = number' in the ngspice log")
    return float(matches[-1])


def printed_code(text):
    matches = re.findall(r"^code = (\d+)\s*$", text, re.M)
    if not matches:
        raise SystemExit("the trim search printed no code")
    return int(matches[-1])


# the block deck's first guess

# Each block copy of benches/model_blocks.sp starts Newton's iterations from the node voltages of
# its counterpart in the whole IP at the same corner and code. From scratch, the block deck's
# operating point at ss found no running reference by gmin or source stepping, and ngspice's
# transient op then reported the supply ramp's start. A nodeset only starts the iterations.
NODESET_COPIES = {
    "xdut.xref.": ["xbias.xref.", "xbiasd.xref.", "xbiasn.xref."],
    "xdut.xtrim.": ["xbias.xtrim.", "xbiasd.xtrim.", "xbiasn.xtrim."],
    "xdut.xcore.xg3.": ["xg3.", "xg3d.", "xg3n."],
    "xdut.xcore.xg1.": ["xg1.", "xg1d.", "xg1n."],
    "xdut.xcore.xcmx.": ["xcm3.", "xcm3d.", "xcm3n.", "xcm1.", "xcm1d.", "xcm1n."],
    "xdut.xcore.xbuf.": ["xbuf."],
}
NODESET_BIAS = {
    "xdut.iref": ["iref"], "xdut.pb_ota": ["pb_ota"], "xdut.pb_in": ["pb_in"], "xdut.pb_fix": ["pb_fix"],
    "xdut.eni": ["eni"], "xdut.enb": ["enb"],
}
NODESET_NODES = {
    "xdut.iref": ["xbias.iref", "xbiasd.iref", "xbiasn.iref"],
    "xdut.pb_ota": ["pb_ota", "pb_ota_dc", "pb_ota_noise"], "xdut.pb_in": ["pb_in", "pb_in_dc", "pb_in_noise"],
    "xdut.pb_fix": ["pb_fix", "pb_fix_dc", "pb_fix_noise"],
    "xdut.eni": ["xbias.eni", "xbiasd.eni", "xbiasn.eni"], "xdut.enb": ["xbias.enb", "xbiasd.enb", "xbiasn.enb"],
    "xdut.xcore.cmcx": ["cmc3", "cmc3d", "cmc3n", "cmc1", "cmc1d", "cmc1n"],
}
# the offset deck's copies, as offset_lines() names them
NODESET_OFFSET_COPIES = {
    "xdut.xref.": ["xref."],
    "xdut.xtrim.": ["xtrim."],
    "xdut.xcore.xg3.": [f"xo{index}." for index in range(OFFSET_COPIES)],
    "xdut.xcore.xcmx.": [f"xco{index}." for index in range(OFFSET_COPIES)],
}
NODESET_OFFSET_NODES = dict(NODESET_BIAS, **{"xdut.xcore.cmcx": [f"cmco{index}" for index in range(OFFSET_COPIES)]})
NODESET_LINE = 6


def block_nodesets(path, copies=NODESET_COPIES, nodes=NODESET_NODES):
    """.nodeset lines for a block deck from the whole IP's operating point, printed as 'name = value'."""
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    values = {}
    for line in lines:
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or "#" in name:
            continue
        try:
            values[name] = float(value)
        except ValueError:
            raise ValueError(f"{path}: not a 'name = number' line: {line}") from None
    settings = []
    for name, value in values.items():
        targets = list(nodes.get(name, []))
        for prefix, names in copies.items():
            if name.startswith(prefix):
                targets += [copy + name[len(prefix):] for copy in names]
        settings += [f"v({target})={value:.6g}" for target in targets]
    for name in ("xdut.xref.kick", "xdut.pb_ota"):
        if name not in values:
            raise ValueError(f"{path} holds no {name}, so the block deck would start from nothing")
    return [(".nodeset " if start == 0 else "+ ") + " ".join(settings[start:start + NODESET_LINE])
            for start in range(0, len(settings), NODESET_LINE)]


# passives of the core

def core_capacitors():
    """The capacitor lines of gmc_core, whose nodes are X, Y and the inputs."""
    text = TOP.read_text()
    body = re.search(r"^\.subckt gmc_core.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise SystemExit(f"{TOP}: no gmc_core subcircuit")
    lines = []
    for line in body.group(1).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower().startswith("c") or (words[0].lower().startswith("x") and "cap_cmim" in words):
            lines.append(line)
    return lines


def passive_deck(lines):
    deck = ["* asclowpass model: capacitance of the core's passives at X, Y and the inputs"]
    deck += [re.sub(r"\bVSS\b", "0", line) for line in lines]
    for pair in (("XP", "XN"), ("YP", "YN"), ("INP", "INN")):
        deck.append(f"v{pair[0].lower()} {pair[0]} 0 dc 0.4 ac 0.5")
        deck.append(f"v{pair[1].lower()} {pair[1]} 0 dc 0.4 ac -0.5")
    deck += [".control", "set wr_vecnames", "set wr_singlescale", "ac lin 1 1k 1k",
             "let cx = imag(-i(vxp) + i(vxn))/2/(2*pi*1k)",
             "let cy = imag(-i(vyp) + i(vyn))/2/(2*pi*1k)",
             "let cin = imag(-i(vinp) + i(vinn))/2/(2*pi*1k)",
             "print cx cy cin", ".endc"]
    return deck


def offset_lines():
    """OTA copies with their own CMFB, outputs shorted, inputs from one differential sweep."""
    lines = []
    for index in range(OFFSET_COPIES):
        lines += [
            f"xo{index} vdd 0 inpo inno outpo{index} outno{index} pb_ota cmco{index} ota",
            f"xco{index} vdd 0 outpo{index} outno{index} vcm pb_ota cmco{index} cmfb",
            f"vso{index} outpo{index} outno{index} dc 0",
        ]
    currents = " ".join(f"i(vso{index})" for index in range(OFFSET_COPIES))
    lines += [".control", "set wr_vecnames", "set wr_singlescale", "dc vdiff -0.06 0.06 0.001",
              f"wrdata model_offsets.dat {currents}", ".endc"]
    return lines


def mismatch_header(header, folder):
    text = header.read_text()
    changed, count = re.subn(r"(cornerMOSlv\.lib\s+mos_\w\w)\s*$", r"\1_mismatch", text, flags=re.M)
    if count != 1:
        raise SystemExit(f"{header}: expected one cornerMOSlv.lib line, found {count}")
    path = folder / "header_mismatch.spice"
    path.write_text(changed)
    return path


# the bench

def simulate(folder, header, netlist, vdd):
    """Every ngspice run of the bench: the whole IP, then its blocks at the code it picked."""
    corner = {"vdd": vdd}
    text = ngspice(folder, write_deck(folder, "filter", BENCHES / "model_filter.sp", header, netlist, corner))
    params = dict(corner, code=printed_code(text), vcm_in=f"{printed(text, 'x_cm'):.6g}")
    ngspice_converged(folder, "blocks", BENCHES / "model_blocks.sp", header, netlist, params,
                      block_nodesets(folder / "filter_op.txt"))

    passive = folder / "passives.sp"
    lines = passive_deck(core_capacitors())
    passive.write_text("\n".join([lines[0], f".include {header}", *lines[1:], ".end"]) + "\n")
    ngspice(folder, passive)

    # input offsets of OTA copies with the kit's mismatch, one fixed seed
    nodesets = block_nodesets(folder / "filter_op.txt", NODESET_OFFSET_COPIES, NODESET_OFFSET_NODES)
    ngspice_converged(folder, "offsets", BENCHES / "model_offsets.sp", mismatch_header(header, folder),
                      netlist, params, [*nodesets, *offset_lines()])


def log_text(folder, name):
    return (folder / f"{name}.log").read_text()


def input_noise(folder, name, freq, gain):
    """Input-referred white and flicker parts from an output noise run and the block's gain."""
    table = measure.read_table(folder / name)
    band = (table["frequency"] >= 1) & (table["frequency"] <= 1e3)
    freq_noise = table["frequency"][band]
    gain_at = np.interp(np.log10(freq_noise), np.log10(freq), np.abs(gain))
    density = (table["onoise_spectrum"][band] / gain_at) ** 2
    return model.fit_noise(freq_noise, density)


def sweep_voltage(table):
    return table["v(vd)"] if "v(vd)" in table else table["v-sweep"]


def dc_sweep(folder):
    """The two outward DC sweeps joined into one from the most negative input up."""
    up = measure.read_table(folder / "model_dc_up.dat")
    down = measure.read_table(folder / "model_dc_down.dat")
    if sweep_voltage(up)[0] != 0 or sweep_voltage(down)[0] != 0:
        raise ValueError("the DC sweeps must both start at zero input")
    columns = [np.concatenate([sweep_voltage(down)[:0:-1], sweep_voltage(up)])]
    columns += [np.concatenate([down[name][:0:-1], up[name]]) for name in ("id1", "id3")]
    return columns


def ota_offsets(folder):
    sweep = measure.read_table(folder / "model_offsets.dat")
    v_sweep = sweep_voltage(sweep)
    offsets = []
    for index in range(OFFSET_COPIES):
        current = sweep[f"i(vso{index})"]
        current = current * np.sign(current[-1] - current[0])
        if not current[0] < 0 < current[-1]:
            raise ValueError(f"OTA copy {index} never crosses zero output current in the sweep")
        offsets.append(-float(np.interp(0.0, current, v_sweep)))
    return offsets


def evaluate(folder, temp_c):
    """The model built from the block runs, and its figures beside the whole IP's."""
    text = log_text(folder, "filter")
    response = measure.read_table(folder / "filter_ac.dat")
    waves = measure.read_table(folder / "filter_thd.dat")
    ip = {"code": printed_code(text),
          "f3db_hz": measure.f3db(response["frequency"], response["v(outp,outn)"]),
          "noise_uvrms": printed(text, "out_uvrms"),
          "thd_pct": measure.thd(waves["time"], waves["v(outp)"] - waves["v(outn)"], 250.0, 4),
          "gain_db": 20 * math.log10(abs(response["v(outp,outn)"][0]))}

    # transconductances, lags and input capacitance
    ac = measure.read_table(folder / "model_ac.dat")
    freq = ac["frequency"]
    g1, tau1 = model.fit_lag(freq, ac["g1"])
    g3, tau3 = model.fit_lag(freq, ac["g3"])
    at_1k = int(np.argmin(abs(freq - 1e3)))
    omega = 2 * math.pi * freq[at_1k]
    c_in1 = float(ac["yin1"][at_1k].imag / omega)
    c_in3 = float(ac["yin3"][at_1k].imag / omega)
    buffer_gain, buffer_tau = model.fit_lag(freq, ac["abuf"])
    out = measure.read_table(folder / "model_yout.dat")
    g_out = float(out["yout3"][0].real)
    c_out = float(out["yout3"][at_1k].imag / omega)

    # large-signal transfer
    v_id, id1, id3 = dc_sweep(folder)
    i_t1, n_b1, residual1 = model.fit_tanh(v_id, id1, temp_c)
    i_t3, n_b3, residual3 = model.fit_tanh(v_id, id3, temp_c)

    # noise densities
    white1, flicker1 = input_noise(folder, "model_noise_g1.dat", freq, ac["a1n"])
    white3, flicker3 = input_noise(folder, "model_noise_g3.dat", freq, ac["a3n"])
    buffer_white, buffer_flicker = input_noise(folder, "model_noise_buf.dat", freq, ac["abuf"])

    text = log_text(folder, "passives")
    c_x, c_y, c_input = (printed(text, name) for name in ("cx", "cy", "cin"))
    offsets = ota_offsets(folder)

    filter_model = model.Filter(
        g1=model.Ota(g1, tau1, i_t1, n_b1, c_in1, white1, flicker1),
        g3=model.Ota(g3, tau3, i_t3, n_b3, c_in3, white3, flicker3),
        g_out=g_out, c_out=c_out, c_x=c_x, c_y=c_y, c_input=c_input, c_buffer=0.0,
        buffer_gain=buffer_gain, buffer_tau=buffer_tau,
        buffer_white=buffer_white * buffer_gain ** 2, buffer_flicker=buffer_flicker * buffer_gain ** 2,
        r_source=10e3, temp_c=temp_c)
    figures = {"f3db_hz": filter_model.f3db(), "noise_uvrms": filter_model.noise_uvrms(),
               "thd_pct": float(filter_model.thd_pct(0.06)[0]), "gain_db": filter_model.pass_gain_db()}
    blocks = {"g1_ns": 1e9 * g1, "g3_ns": 1e9 * g3, "lag_deg": math.degrees(math.atan(omega * tau3)),
              "n_b1": n_b1, "n_b3": n_b3, "i_tail1_na": 1e9 * i_t1, "i_tail3_na": 1e9 * i_t3,
              "tanh_residual_pct": 100 * max(residual1, residual3),
              "c_x_pf": 1e12 * c_x, "c_y_pf": 1e12 * c_y, "c_out_ff": 1e15 * c_out, "c_in_ff": 1e15 * c_in3,
              "g_out_ns": 1e9 * g_out, "buffer_gain": buffer_gain,
              "ota_offset_sigma_mv": 1e3 * float(np.std(offsets, ddof=1))}
    return filter_model, offsets, ip, figures, blocks


def report(folder, corner, filter_model, offsets, ip, figures, blocks):
    say("code", ip["code"])
    for name, value in blocks.items():
        say(name, value)
    for name, unit in (("f3db", "hz"), ("noise", "uvrms"), ("thd", "pct")):
        say(f"{name}_ip_{unit}", ip[f"{name}_{unit}"])
        say(f"{name}_model_{unit}", figures[f"{name}_{unit}"])
        say(f"{name}_error_pct", 100 * abs(figures[f"{name}_{unit}"] / ip[f"{name}_{unit}"] - 1))
    say("gain_ip_db", ip["gain_db"])
    say("pass_gain_db", figures["gain_db"])

    record = {"corner": corner, "model": filter_model.as_dict(), "offsets_v": offsets, "ip": ip,
              "figures": figures, "blocks": blocks}
    (folder / "model.json").write_text(json.dumps(record, indent=1))


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    temp_c = float(environment("SIGNOFF_TEMP"))
    simulate(folder, Path(environment("SIGNOFF_HEADER")), Path(environment("SIGNOFF_NETLIST")),
             float(environment("SIGNOFF_VDD")))
    report(folder, os.environ.get("SIGNOFF_CORNER", ""), *evaluate(folder, temp_c))


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError, subprocess.TimeoutExpired) as error:
        raise SystemExit(f"model: {error}") from None
