# ============================================================================
#  model.py    channel model fitted to block runs, against the transistors
# ============================================================================

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from gratia import fit, measure
from gratia.post import NOISE_BAND
from gratia.waves import MeasureError, print_figures, read_table, read_values

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
MODEL = ROOT / "model" / "gratia_channel.sv"
RECEIVER = ROOT / "model" / "gratia_receiver.sv"
BANDWIDTH_BENCH = ROOT / "model" / "bandwidth_tb.sv"
STOP_WIDTH_BENCH = ROOT / "model" / "stop_width_tb.sv"
CAL_CTRL = ROOT / "rtl" / "cal_ctrl.sv"

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
FREQUENCY = np.logspace(6, 10, 161)
SEARCH_FIT_HIGH = 100e6
DAC_VALUES = ("zero_ua", "half_ua", "full_ua", "bank_low_ua", "bank_high_ua", "bank_both_ua")
BANK_STEP_UA = 1.5
STOP_PEAKS_UA = (10, 100, 206)

# The Icarus run of STOP's width takes about a minute, and the widths are
# compared with the channel's walk bench at tt, so it runs at tt only.
STOP_WIDTH_CORNER = "tt"


# ----------------------------------------------------------------------------
#  Block runs
# ----------------------------------------------------------------------------

def run_deck(folder, name):
    """Runs one deck of benches/model in folder and returns its log."""
    shutil.copy(DECKS / f"{name}.sp", folder / f"{name}.sp")
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", log.name], cwd=folder,
                            capture_output=True, text=True, timeout=1800)
    text = log.read_text(errors="replace") if log.is_file() else ""
    failed = re.search(r"^\s*error|simulation\(s\) aborted|no such vector", text, re.IGNORECASE | re.MULTILINE)
    if result.returncode != 0 or failed:
        reason = failed[0] if failed else f"exit {result.returncode}"
        raise MeasureError(f"{name}.sp failed in {folder} ({reason.strip()})")
    return log


def block_runs(folder, header, netlist):
    """Core, comparator and DAC alone, at the corner of header."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "signoff.inc").write_text(
        f".include {header}\n.include {netlist}\n.include {ROOT / 'cells' / 'channel.spice'}\n")
    core = read_values(run_deck(folder, "core"), ["vp_v", "vn_v", "in_v", "inr_v"])
    common_mode = (core["vp_v"] + core["vn_v"]) / 2
    (folder / "level.inc").write_text(
        f".param common_mode={common_mode:.6f}\n.param replica_input={core['inr_v']:.6f}\n")
    run_deck(folder, "comparator")
    run_deck(folder, "dac")
    return core


def _complex(table, name):
    return table[f"{name}_re"] + 1j * table[f"{name}_im"]


# ----------------------------------------------------------------------------
#  Fit
# ----------------------------------------------------------------------------

def fit_channel(folder, vdd):
    """Model parameters from the block runs in folder, and the fit errors."""
    names = ["frequency"] + [f"{node}_{part}" for node in ("det", "in", "outm", "outr", "vd") for part in ("re", "im")]
    main = read_table(folder / "main.dat", names)
    frequency = main["frequency"]
    current = (_complex(main, "det") - _complex(main, "in")) / fit.DETECTOR_R
    tia = _complex(main, "outm") - _complex(main, "outr")
    decision = _complex(main, "vd")

    # TIA pair and detector
    parameters, rgc_error = fit.fit_rgc(frequency, _complex(main, "in") / current, tia)

    # postamp, unloaded, and its output impedance
    (parameters["A_POST"], parameters["TAU_POST"]), post_error = fit.fit_pole(frequency, decision / tia)
    output = read_table(folder / "output.dat", ["frequency", "zd_re", "zd_im"])
    (parameters["R_POST"], parameters["C_POST"]), _ = fit.fit_parallel_rc(output["frequency"], _complex(output, "zd"))

    # comparator input and first stage; the stage inverts, and its gain
    # is taken at the trip point with the band limit in
    armed = read_table(folder / "armed.dat", ["frequency", "y_re", "y_im", "h_re", "h_im"])
    (parameters["R_COMPARATOR"], parameters["C_COMPARATOR"]), _ = fit.fit_series_rc(armed["frequency"], _complex(armed, "y"))
    (_, parameters["TAU_ARMED"]), _ = fit.fit_pole(armed["frequency"], -_complex(armed, "h"))
    band_limited = read_table(folder / "search.dat", ["frequency", "h_re", "h_im"])
    (parameters["A_FIRST"], parameters["TAU_SEARCH"]), _ = fit.fit_pole(
        band_limited["frequency"], -_complex(band_limited, "h"), high=SEARCH_FIT_HIGH)

    # trip points of the comparator alone
    search = read_values(folder / "comparator.log", ["search_below_v", "search_above_v"])
    parameters["V_OFFSET_SEARCH"] = (search["search_below_v"] + search["search_above_v"]) / 2
    ramp = read_table(folder / "ramp.dat", ["time", "vd", "out"])
    parameters["V_OFFSET_ARMED"] = fit.trip_point(ramp["vd"], ramp["out"], vdd / 2)
    parameters["V_HYSTERESIS"] = parameters["V_OFFSET_ARMED"] - fit.trip_point(ramp["vd"], ramp["out"], vdd / 2, rising=False)

    # core offset as a detector current
    core = read_values(folder / "core.log", ["vp_v", "vn_v"])
    parameters["I_OFFSET"] = (core["vp_v"] - core["vn_v"]) / decision[0].real

    # DAC, pedestal and threshold bank
    parameters.update(dac_currents(folder / "dac.log"))

    # white densities of the core's input-referred current, and of the
    # comparator's input voltage inside its band limit
    noise = read_table(folder / "noise.dat", ["frequency", "density"])
    band = NOISE_BAND[1] - NOISE_BAND[0]
    parameters["NOISE_CURRENT"] = measure.integrated_rms(noise["frequency"], noise["density"], *NOISE_BAND) / math.sqrt(band)
    comparator_noise = read_table(folder / "comparator_noise.dat", ["frequency", "density"])
    corner = 1 / (2 * math.pi * parameters["TAU_SEARCH"])
    parameters["NOISE_VOLTAGE"] = (measure.integrated_rms(comparator_noise["frequency"], comparator_noise["density"], 1e6, corner)
                                   / math.sqrt(corner - 1e6))

    if not parameters["V_HYSTERESIS"] > 0:
        raise MeasureError("the comparator shows no hysteresis")
    return parameters, {"fit_rgc_pct": rgc_error * 100, "fit_post_pct": post_error * 100}


def dac_currents(log):
    """Pedestal, half cell, LSB and the two bank lines, as net currents into INR."""
    dac = read_values(log, list(DAC_VALUES))
    parameters = {
        "I_PEDESTAL": -dac["zero_ua"] * 1e-6,
        "I_HALF": (dac["half_ua"] - dac["zero_ua"]) * 1e-6,
        "I_LSB": (dac["full_ua"] - dac["zero_ua"]) * 1e-6 / 63,
        "I_BANK_LOW": dac["bank_low_ua"] * 1e-6,
        "I_BANK_HIGH": dac["bank_high_ua"] * 1e-6,
    }
    for name, value in parameters.items():
        if not value > 0:
            raise MeasureError(f"{name} of {value:.4g} A is not positive")
    return parameters


def bank_figures(log):
    """Current that each threshold setting adds at INR, and the largest error off its nominal."""
    dac = read_values(log, list(DAC_VALUES))
    figures = {}
    errors = []
    for steps, name in enumerate(("bank_low", "bank_high", "bank_both"), start=1):
        figures[f"{name}_ua"] = dac[f"{name}_ua"]
        errors.append(abs(dac[f"{name}_ua"] - BANK_STEP_UA * steps))
    figures["bank_error_ua"] = max(errors)
    return figures


def write_parameters(path, parameters, corner, seed=1, noise=False):
    """The parameters as the package channel_params of the model."""
    lines = [
        "// " + "=" * 76,
        "//  channel_params.sv    channel model parameters at one corner",
        "// " + "=" * 76,
        f"// Generated by gratia/model.py from the block runs at {corner}.",
        "`timescale 1ps/1fs",
        "package channel_params;",
        f"    localparam real C_DET = {fit.DETECTOR_C:.6e};",
        f"    localparam real R_DET = {fit.DETECTOR_R:.6e};",
    ]
    for name, value in parameters.items():
        lines.append(f"    localparam real {name} = {value:.9e};")
    lines.append(f"    localparam bit NOISE_ON = 1'b{int(noise)};")
    lines.append(f"    localparam int unsigned NOISE_SEED = {seed};")
    lines.append("endpackage")
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
#  Bandwidths
# ----------------------------------------------------------------------------

def model_response(folder):
    """Transimpedance of the model over FREQUENCY, from its simulated impulse response."""
    image = folder / "bandwidth.vvp"
    sources = [folder / "channel_params.sv", MODEL, BANDWIDTH_BENCH]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], check=True,
                   capture_output=True, text=True, timeout=300)
    result = subprocess.run(["vvp", "-n", str(image), f"+out={folder / 'impulse.dat'}"],
                            capture_output=True, text=True, timeout=1200)
    if result.returncode != 0:
        raise MeasureError(f"the model's impulse run failed: {result.stdout[-400:]}")
    record = read_table(folder / "impulse.dat", ["time", "vd"])
    return np.abs(fit.impulse_spectrum(record["time"], record["vd"], FREQUENCY))


# ----------------------------------------------------------------------------
#  STOP width
# ----------------------------------------------------------------------------

def stop_widths(path, peaks_ua):
    """STOP's width in ns after each return of a stop_width_tb record, by peak in uA.

    Each return must give exactly one STOP pulse that ends before the next
    return starts, and every peak in peaks_ua must appear once.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: missing") from None

    returns = []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        try:
            if len(words) == 3 and words[0] == "return":
                returns.append({"peak_ua": float(words[1]) * 1e6, "edges": []})
                continue
            if len(words) == 3 and words[0] == "stop" and words[2] in ("0", "1"):
                if not returns:
                    raise MeasureError(f"{path}, line {number}: a STOP edge before the first return")
                returns[-1]["edges"].append((float(words[1]), words[2] == "1"))
                continue
        except ValueError:
            pass
        raise MeasureError(f"{path}, line {number}: unreadable line {line!r}")

    widths = {}
    for entry in returns:
        peak = round(entry["peak_ua"], 6)
        levels = [level for _, level in entry["edges"]]
        if levels != [True, False]:
            raise MeasureError(f"{path}: the {peak:g} uA return gives STOP edges {levels}, not one pulse")
        if peak in widths:
            raise MeasureError(f"{path}: two returns of {peak:g} uA")
        widths[peak] = (entry["edges"][1][0] - entry["edges"][0][0]) * 1e-3
    missing = [peak for peak in peaks_ua if round(float(peak), 6) not in widths]
    if missing:
        raise MeasureError(f"{path}: no return of {', '.join(f'{peak:g}' for peak in missing)} uA")
    return {float(peak): widths[round(float(peak), 6)] for peak in peaks_ua}


def model_stop_widths(folder):
    """STOP's width in the model armed by its own search, from an Icarus run."""
    image = folder / "stop_width.vvp"
    record = folder / "stop_width.dat"
    sources = [folder / "channel_params.sv", MODEL, RECEIVER, CAL_CTRL, STOP_WIDTH_BENCH]
    subprocess.run(["iverilog", "-g2012", f"-I{MODEL.parent}", "-s", "stop_width_tb", "-o", str(image),
                    *map(str, sources)],
                   check=True, capture_output=True, text=True, timeout=300)
    result = subprocess.run(["vvp", "-n", str(image), f"+out={record}"], capture_output=True, text=True,
                            timeout=1200)
    if result.returncode != 0:
        raise MeasureError(f"the model's STOP width run failed: {result.stdout[-400:]}")
    return stop_widths(record, STOP_PEAKS_UA)


def chain_response(folder):
    run_deck(folder, "chain")
    table = read_table(folder / "chain.dat", ["frequency", "zt"])
    return table["frequency"], table["zt"]


def signoff_corner():
    """Header, netlist, corner name and supply that signoff gives a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    values = [os.environ.get(name) for name in names]
    if not all(values):
        raise MeasureError(f"{', '.join(names)} must be set")
    header, netlist, corner, vdd = values
    return header, netlist, corner, float(vdd)


def compare(folder, header, netlist, corner, vdd):
    block_runs(folder, header, netlist)
    parameters, errors = fit_channel(folder, vdd)
    write_parameters(folder / "channel_params.sv", parameters, corner)
    model = model_response(folder)
    frequency, chain = chain_response(folder)
    model_bw = measure.bandwidth_hz(FREQUENCY, model)
    chain_bw = measure.bandwidth_hz(frequency, chain)
    figures = {
        "bw_mhz": model_bw / 1e6,
        "chain_bw_mhz": chain_bw / 1e6,
        "bw_error_pct": abs(model_bw - chain_bw) / chain_bw * 100,
        "zt_dbohm": measure.low_frequency_db(FREQUENCY, model),
        "chain_zt_dbohm": measure.low_frequency_db(frequency, chain),
    }
    figures.update(errors)
    figures.update(bank_figures(folder / "dac.log"))
    if corner == STOP_WIDTH_CORNER:
        for peak, width in model_stop_widths(folder).items():
            figures[f"stop_width_{peak:g}ua_ns"] = width
    return figures


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print("model: SIGNOFF_DIR is not a folder", file=sys.stderr)
        return 2
    try:
        figures = compare(folder, *signoff_corner())
    except (MeasureError, subprocess.CalledProcessError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
