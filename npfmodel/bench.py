# ==============================================================================
# bench.py      model bench: block parameters, model and transistors
# ==============================================================================
# python3 -m npfmodel.bench, run by signoff at each corner

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from npfmeasure import resp, tones
from npfmeasure.records import MeasureError, read_plan, read_record

from . import blocks
from .__main__ import evaluate
from .lptv import ModelError
from .params import ParameterError, load

ROOT = Path(__file__).resolve().parent.parent

FLO             = 8e8
STEP            = 1e7
OUTER           = 13
MISMATCH_COPIES = 3
MISMATCH_SEED   = 7
SWEEP_TOP_V     = 2.0
ON_LEVEL_V      = 0.05

TRAN_DECK  = "model_resp.sp"
TRAN_DATA  = "model_resp.dat"
TRAN_PLAN  = "model_resp_plan.txt"
GATES      = [f"v(xdut.xcore.xbank1_g{k})" for k in range(1, 5)]


# ------------------------------------------------------------------------------
# Environment and runs
# ------------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set; the bench runs under signoff")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise MeasureError(f"{name} names no file: {os.environ[name]}")
    return {name: os.environ[name] for name in names}


def start(deck, folder):
    # notes go to stderr and would break echoed lines in a shared file
    log = open(folder / (deck.stem + ".log"), "w")
    notes = open(folder / (deck.stem + ".err"), "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=notes)
    return process, log, notes


def finish(job, deck, folder):
    process, log, notes = job
    status = process.wait()
    log.close()
    notes.close()
    text = (folder / (deck.stem + ".log")).read_text(errors="replace")
    both = text + (folder / (deck.stem + ".err")).read_text(errors="replace")
    errors = [line for line in both.splitlines() if line.strip().lower().startswith("error")]
    if status != 0 or errors:
        detail = errors[0].strip() if errors else f"exit status {status}"
        raise MeasureError(f"ngspice failed on {deck.name}: {detail}")
    return text


def simulate(deck, folder):
    return finish(start(deck, folder), deck, folder)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def static_subcircuit(top_text):
    """npf_top without its clock generator, with the held nets brought out as ports."""
    ports, body = blocks.subcircuit(top_text, "npf_top")
    kept = [line for line in body if line.split()[0].lower() != "xclkgen"]
    if len(kept) != len(body) - 1:
        raise MeasureError("npf_top holds no single Xclkgen")
    outer = ["VDD", "VSS", "IN_P", "IN_N", "OUT_P", "OUT_N", "EN", "PRE",
             "LO1", "LO2", "LO3", "LO4", "LOC", "VCM"]
    outer += [name.upper() for name in blocks.READBACK + blocks.BASEBAND]
    return "\n".join([f".subckt npf_static {' '.join(outer)}"] + kept + [".ends npf_static"])


def pin_node(pin, copy):
    if pin in blocks.SWITCHES:
        return f"x{copy}.xcore.{pin}"
    return f"{pin}_{copy}"


def static_deck(env, header, top_text, copies, drives, stage, noise, damping, disabled=()):
    lines = ["* model bench, static core and output stage",
             f".include {header}", f".include {env['SIGNOFF_NETLIST']}"]
    if noise:
        # KLU gives wrong .noise results, so this deck uses the default solver
        lines.append(".option sparse")
    lines += [f".param flo = {FLO:g}", static_subcircuit(top_text), "",
              "Vdd vdd 0 {vdd}", "Vpre pre 0 0",
              "Vlo1 lo1 0 {vdd}", "Vlo2 lo2 0 {vdd}", "Vlo3 lo3 0 {vdd}", "Vlo4 lo4 0 {vdd}",
              "Vloc loc 0 0"]
    for k in copies:
        nets = " ".join(f"{pin}_{k}" for pin in blocks.READBACK + blocks.BASEBAND)
        level = "0" if k in disabled else "{vdd}"
        lines += [f"Ven_{k} en_{k} 0 {level}",
                  f"X{k} vdd 0 in_p_{k} in_n_{k} out_p_{k} out_n_{k} en_{k} pre lo1 lo2 lo3 lo4 loc "
                  f"vcm_{k} {nets} npf_static",
                  f"Clp_{k} out_p_{k} 0 0.5p", f"Cln_{k} out_n_{k} 0 0.5p",
                  f"Ecm_{k} cm_{k} 0 vcm_{k} 0 1"]
        for pin in blocks.BASEBAND + blocks.READBACK:
            lines += [f"V{pin}_{k} h{pin}_{k} cm_{k} DC 0 AC 0",
                      f"R{pin}_{k} h{pin}_{k} {pin}_{k} {blocks.SENSE_OHM:g} noisy=0"]
        for pin in blocks.INPUTS:
            lines.append(f"V{pin}_{k} {pin}_{k} 0 DC 0 AC 0")
        for pin in blocks.SWITCHES:
            lines.append(f"V{pin}_{k} {pin_node(pin, k)} cm_{k} DC 0 AC 0")
    for pair, line in damping.items():
        lines += [blocks.device_copy(line, f"XRD{pair}", (f"rd_{pair}", "cm_1", "0")),
                  f"Vrd{pair} rd_{pair} cm_1 DC 0.01"]

    control = [".control", "op", "let value = v(vcm_1)", 'echo "op vcm $&value"']
    for pair in damping:
        control += [f"let value = -i(vrd{pair})/0.01", f'echo "gd {pair} $&value"']
    pins = blocks.HELD if drives == "all" else blocks.BASEBAND
    for drive in pins:
        control += [f"alter @v{drive}_{k}[acmag] = 1" for k in copies]
        control.append(f"ac lin 1 {blocks.STATIC_HZ:g} {blocks.STATIC_HZ:g}")
        for k in copies:
            for pin in pins:
                control += [f"let vr = real(v({pin_node(pin, k)}))",
                            f"let vi = imag(v({pin_node(pin, k)}))",
                            f"let ir = real(i(v{pin}_{k}))",
                            f"let ii = imag(i(v{pin}_{k}))",
                            f'echo "ac {drive} {pin} {k} $&vr $&vi $&ir $&ii"']
        control += [f"alter @v{drive}_{k}[acmag] = 0" for k in copies]
        control.append("destroy all")
    if stage:
        for drive in blocks.READBACK:
            control += [f"alter @v{drive}_1[acmag] = 1",
                        f"ac lin 3 {FLO - tones.BLOCKER_HZ:g} {FLO + tones.BLOCKER_HZ:g}"]
            for point in range(3):
                control += [f"let fr = real(frequency[{point}])",
                            f"let hr = real(v(out_p_1)[{point}] - v(out_n_1)[{point}])",
                            f"let hi = imag(v(out_p_1)[{point}] - v(out_n_1)[{point}])"]
                fields = []
                for index, pin in enumerate(blocks.READBACK):
                    control += [f"let p{index}r = real(v({pin}_1)[{point}])",
                                f"let p{index}i = imag(v({pin}_1)[{point}])",
                                f"let c{index}r = real(i(v{pin}_1)[{point}])",
                                f"let c{index}i = imag(i(v{pin}_1)[{point}])"]
                    fields += [f"$&p{index}r", f"$&p{index}i", f"$&c{index}r", f"$&c{index}i"]
                control.append(f'echo "os {drive} {point} 1 $&fr $&hr $&hi {" ".join(fields)}"')
            control += [f"alter @v{drive}_1[acmag] = 0", "destroy all"]
    if noise:
        for pair in ("s1q", "s1i", "s2q", "s2i"):
            control += [f"noise v({pair}p_1, {pair}m_1) v{pair}p_1 lin 1 "
                        f"{blocks.STATIC_HZ:g} {blocks.STATIC_HZ:g}",
                        "setplot noise1", "let value = onoise_spectrum",
                        f'echo "nz{pair} $&value"', "destroy all"]
        control += [f"noise v(out_p_1, out_n_1) vo1p_1 lin 1 {FLO:g} {FLO:g}",
                    "setplot noise1", "let value = onoise_spectrum",
                    'echo "nzout $&value"', "destroy all"]
    control.append(".endc")
    return "\n".join(lines + [""] + control + [".end"]) + "\n"


def switch_deck(header, vcm, core_body):
    lines = ["* model bench, switch conductance against gate level", f".include {header}",
             f"Vcm cm 0 {vcm:.6f}", "Vg g 0 0",
             "Vdin din cm DC 1m", "Vdout dout cm DC 1m",
             blocks.device_copy(blocks.instance(core_body, "XBANK1_XMI1P"), "XSWIN",
                                ("din", "g", "cm", "0")),
             blocks.device_copy(blocks.instance(core_body, "XBANK1_XMO1P"), "XSWOUT",
                                ("dout", "g", "cm", "0")),
             ".control", f"dc Vg 0 {SWEEP_TOP_V:g} 0.01",
             "let gin = -i(vdin)/1m", "let gout = -i(vdout)/1m", "let gate = v(g)",
             "let k = 0", "while k < length(gate)",
             "  let a = gate[k]", "  let b = gin[k]", "  let c = gout[k]",
             '  echo "swin $&a $&b"', '  echo "swout $&a $&c"', "  let k = k + 1", "end",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transient_includes(env, top_text):
    ports, body = blocks.subcircuit(top_text, "npf_top")
    sequencer = (ROOT / "benches" / "sequencer.inc").read_text().replace("$ROOT", str(ROOT))
    clock = (ROOT / "benches" / "clock.inc").read_text()
    parts = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
             f".subckt npf_top {' '.join(ports)}"] + body + [".ends npf_top", clock, sequencer]
    return "\n".join(parts) + "\n"


# ------------------------------------------------------------------------------
# Transistor run
# ------------------------------------------------------------------------------

def gate_figures(record, plan):
    """Gate waveforms of bank 1 on an even grid over the window, and VGB there."""
    start, length = plan["tstart"], plan["twin"]
    grid = np.linspace(start, start + length, 40001)
    gates = [np.interp(grid, record["time"], record[name]) for name in GATES]
    inside = (record["time"] >= start) & (record["time"] <= start + length)
    vgb = float(np.mean(record["v(xdut.vgb)"][inside]))
    return grid, gates, vgb


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def transistors_wanted():
    """SIGNOFF_TRANSISTORS = 0 reads the blocks alone, for rows that need no transient."""
    text = os.environ.get("SIGNOFF_TRANSISTORS", "1")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_TRANSISTORS is neither 0 nor 1: {text!r}") from None
    if value not in (0.0, 1.0):
        raise MeasureError(f"SIGNOFF_TRANSISTORS is neither 0 nor 1: {text!r}")
    flo = os.environ.get("SIGNOFF_FLO")
    if flo is not None and float(flo) != FLO:
        raise MeasureError(f"the model bench runs at fLO = {FLO:g} Hz only, not {flo}")
    return value == 1.0


def static_figures(log, temp_c):
    """Parameters of the nominal static deck: core, stage and noise."""
    conductances = [blocks.number(value) for _, value in blocks.tagged(log, "gd", 2)]
    if len(conductances) != 4 or min(conductances) <= 0:
        raise MeasureError("R_d copies did not all conduct")
    r_d = float(np.mean([1 / g for g in conductances]))
    values, gm = blocks.static_parameters(blocks.admittance(log, 1), r_d, blocks.admittance(log, 2))
    rows = blocks.tagged(log, "op", 2)
    if len(rows) != 1:
        raise MeasureError("the static deck printed no operating point")
    vcm = blocks.number(rows[0][1])

    frequencies, h1, h2, c_o = blocks.stage_transfers(log)
    values["c_o_f"] = c_o
    fit = blocks.stage_fit(frequencies, h1, h2)

    densities = [blocks.noise_density(log, f"nz{pair}") for pair in ("s1q", "s1i", "s2q", "s2i")]
    gm_noise = blocks.gm_noise(densities, r_d, temp_c)
    middle = len(frequencies) // 2
    out_noise = blocks.noise_density(log, "nzout") ** 2 / abs((h1[middle] - h2[middle]) / 2) ** 2
    return {"values": values, "gm": gm, "r_d": r_d, "vcm": vcm, "stage": (frequencies, h1, h2),
            "fit": fit, "gm_noise": gm_noise, "out_noise": out_noise}


def static_parameter_figures(values, r_d, fit):
    a_out, pole, a_mismatch = fit
    return {
        "c_d_pf":             values["c_d_f"] * 1e12,
        "c_p_pf":             values["c_p_f"] * 1e12,
        "c_s_pf":             values["c_s_f"] * 1e12,
        "c_x_ff":             values["c_x_f"] * 1e15,
        "c_in_ff":            values["c_in_f"] * 1e15,
        "c_o_ff":             values["c_o_f"] * 1e15,
        "r_d_kohm":           r_d / 1e3,
        "g_m_ms":             values["g_m_s"] * 1e3,
        "g_out_ms":           values["g_out_s"] * 1e3,
        "a_out":              a_out,
        "out_pole_ghz":       pole / 1e9,
        "a_out_mismatch_pct": a_mismatch * 100,
        "stage_imbalance_pct": abs(a_mismatch) * 100,
    }


def block_figures(log, temp_c):
    static = static_figures(log, temp_c)
    values = static["values"]
    figures = static_parameter_figures(values, static["r_d"], static["fit"])
    print("# model bench, blocks alone: no transient, no mismatch samples, no model run")
    print("# g_m of each cell (mS): " + ", ".join(f"{cell} {value * 1e3:.4f}"
                                                for cell, value in static["gm"].items()))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def write_params(path, values):
    lines = [f'corner = "{values["corner"]}"']
    for name, value in values.items():
        if name != "corner":
            lines.append(f"{name:<22} = {value:.6e}")
    path.write_text("\n".join(lines) + "\n")


def run():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    temp_c = blocks.parse_corner_temp(env["SIGNOFF_TEMP"])
    top_text = (ROOT / "cells" / "npf_top.spice").read_text()
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    _, core_body = blocks.subcircuit(netlist, "npf_core")
    damping = blocks.damping_resistors(core_body)

    # transistors, in the background
    full = transistors_wanted()
    tran = folder / TRAN_DECK
    if full:
        (folder / "model_blocks.inc").write_text(transient_includes(env, top_text))
        (folder / "model_tones.inc").write_text(
            "\n".join(tones.deck_lines(OUTER, "model_tones.inc", "model")) + "\n")
        tran.write_text((ROOT / "benches" / TRAN_DECK).read_text())
        tran_job = start(tran, folder)

    try:
        # static core and stage, nominal
        header = env["SIGNOFF_HEADER"]
        deck = folder / "model_static.sp"
        # copy 2 rests powered down, so that its C_d carries no transconductor
        deck.write_text(static_deck(env, header, top_text, [1, 2], "all", True, True, damping,
                                    disabled={2}))
        log = simulate(deck, folder)

        if not full:
            return block_figures(log, temp_c)

        # mismatch copies
        mismatch_header = folder / "model_mismatch_header.spice"
        mismatch_header.write_text(blocks.mismatch_header(Path(header).read_text(), MISMATCH_SEED))
        deck = folder / "model_mismatch.sp"
        copies = list(range(1, MISMATCH_COPIES + 1))
        deck.write_text(static_deck(env, mismatch_header, top_text, copies, "baseband",
                                    False, False, {}))
        mismatch_log = simulate(deck, folder)
    finally:
        if full:
            tran_log = finish(tran_job, tran, folder)

    static = static_figures(log, temp_c)
    values, gm, r_d, vcm = static["values"], static["gm"], static["r_d"], static["vcm"]
    frequencies, h1, h2 = static["stage"]
    a_out, pole, a_mismatch = static["fit"]
    gm_noise, out_noise = static["gm_noise"], static["out_noise"]

    samples = []
    for k in copies:
        pins = blocks.BASEBAND
        y_k = blocks.admittance(mismatch_log, k, pins)
        samples.append(blocks.transconductances(y_k, pins))
    m_sections, m_iq, sample_sections, sample_iq = blocks.mismatch(samples)


    # switches at the running gate level of the transistor run
    plan = read_plan(folder / TRAN_PLAN, ["flo", "step", "outer", "tstart", "twin", "vdd"])
    record = read_record(folder / TRAN_DATA,
                         ["v(out_p)", "v(out_n)", "v(emf_d)", "i(vdd)", "v(xdut.vgb)"] + GATES)
    grid, gates, vgb = gate_figures(record, plan)
    deck = folder / "model_switch.sp"
    deck.write_text(switch_deck(header, vcm, core_body))
    switch_log = simulate(deck, folder)
    level = vgb + ON_LEVEL_V
    r_on = blocks.switch_resistance(gates[0], blocks.conductance_table(switch_log, "swin"), level)
    r_on_out = blocks.switch_resistance(gates[0], blocks.conductance_table(switch_log, "swout"), level)
    gap = blocks.phase_gap(grid, gates, level)

    # model
    values.update({
        "temp_c":          temp_c,
        "r_source_ohm":    tones.SOURCE_OHM,
        "r_on_ohm":        r_on,
        "gap_s":           gap,
        "r_on_out_ohm":    r_on_out,
        "a_out":           a_out,
        "out_pole_hz":     pole,
        "gm_noise_a2_hz":  max(gm_noise, 0.0),
        "out_noise_v2_hz": out_noise,
        "gm_mismatch_sections": m_sections,
        "gm_mismatch_iq":  m_iq,
        "a_out_mismatch":  a_mismatch,
    })
    values = {"corner": env["SIGNOFF_CORNER"], **values}
    params_path = folder / "model_params.toml"
    write_params(params_path, values)
    params = load(params_path)
    model = evaluate(params, FLO, STEP, OUTER)

    # transistors, read as the response bench reads them
    transistors = resp.analyse(record, plan)

    error = abs(model["rejection_db"] - transistors["rejection_db"])
    figures = {
        "rej_error_db":      error,
        "rejection_db":      model["rejection_db"],
        "rej_lo_db":         model["rej_lo_db"],
        "rej_hi_db":         model["rej_hi_db"],
        "tran_rejection_db": transistors["rejection_db"],
        "tran_rej_lo_db":    transistors["rej_lo_db"],
        "tran_rej_hi_db":    transistors["rej_hi_db"],
        "tran_gain_db":      transistors["gain_db"],
        "gain_db":           model["gain_db"],
        "centre_mhz":        model["centre_mhz"],
        "ur400_db":          model["ur400_db"],
        "fold3_db":          model["fold3_db"],
        "fold5_db":          model["fold5_db"],
        "nf_db":             model["nf_db"],
        "split_mhz":         model["split_mhz"],
        **static_parameter_figures(values, r_d, (a_out, pole, a_mismatch)),
        "r_on_ohm":          r_on,
        "r_on_out_ohm":      r_on_out,
        "gap_ps":            gap * 1e12,
        "gm_mismatch_sections_pct": m_sections * 100,
        "gm_mismatch_iq_pct": m_iq * 100,
        "gm_noise_pa_rthz":  math.sqrt(max(gm_noise, 0.0)) * 1e12,
        "out_noise_nv_rthz": math.sqrt(out_noise) * 1e9,
    }

    print(f"# model bench, corner {env['SIGNOFF_CORNER']}, fLO {FLO / 1e6:g} MHz, "
          f"tones every {STEP / 1e6:g} MHz to +/-{OUTER * STEP / 1e6:g} MHz and +/-150 MHz")
    print("# g_m of each cell (mS): " + ", ".join(f"{cell} {value * 1e3:.4f}"
                                                for cell, value in gm.items()))
    print(f"# g_m mismatch samples, seed {MISMATCH_SEED}: sections "
          + ", ".join(f"{value * 100:+.3f}%" for value in sample_sections)
          + "; I/Q " + ", ".join(f"{value * 100:+.3f}%" for value in sample_iq))
    print(f"# VCM {vcm:.4f} V, VGB {vgb:.4f} V, switch conduction level {level:.4f} V")
    if gm_noise <= 0:
        print("# the transconductor noise read no more than R_d's own, so it is taken as zero")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("# nf_db is an estimate from .noise of the transconductors and the output stage and "
          "the thermal noise of the switches and R_d translated by the LO; ngspice has no "
          "periodic noise analysis")
    usage = [line.strip() for line in tran_log.splitlines() if "time" in line.lower()
             and ("total analysis" in line.lower() or "cpu" in line.lower())]
    for line in usage[:3]:
        print(f"# transient {line}")


def main():
    try:
        run()
    except (MeasureError, ParameterError, ModelError, ValueError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
