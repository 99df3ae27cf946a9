# ============================================================================
# bench.py                model bench: block runs, transistors, bit errors
# ============================================================================

import os
import resource
import subprocess
import sys
from pathlib import Path

from model import ber
from model.runs import RunError, check_log, read_figures, read_histogram, read_table, samples_at_edges

ROOT = Path(__file__).resolve().parent.parent

CELLS = {"frontend", "comparator", "dac", "bias"}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

PERIOD_NS     = 10.0
FIRST_CYCLE   = 6          # prbs64: cycle of the first bit
AGREEMENT     = 64         # bits compared with the transistors
HELD_CODE     = 36         # benches/core_drive.spice
HELD_HALF     = 1
ONE_LEVELS_NA = (2000.0, 250.0)
BER_ONE_NA    = 250.0
ZERO_NA       = 20.0
DARK_NA       = 1.0
THR           = 8
CALIBRATIONS  = 20000
SEED          = 1

# chain.sp: the analog core with its own comparator and DAC, sampled at the
# CLK rising edge that ends each window named here
CHAIN_EDGES_NS = {"dark_before_strong": 60.0, "strong": 70.0, "after_strong": 80.0,
                  "dark_before_weak": 100.0, "weak": 110.0}
CHAIN_STRONG_NA = 2000.0
CHAIN_WEAK_NA   = 250.0

FRONTEND_FIGURES   = ["gain_v_per_fc", "window_ns", "residue_16_fc", "pedestal_dark_fc"]
COMPARATOR_FIGURES = ["offset_mv"]
DAC_FIGURES        = ["iin_code0_na", "bit0_na", "bit1_na", "bit2_na", "bit3_na", "bit4_na",
                      "bit5_na", "half_na", "quarter_na", "unit_na", "iin_code36_na"]

SAMPLE_COLUMNS = ["time", "v(clk)", "v(xdut.out)", "v(xdut.vref)", "v(vdd)"]

# benches/dac.sp feeds the DAC from an ideal 960 nA reference
DAC_REFERENCE_NA = 960.0


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# ----------------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------------


def prepare_deck(source, header, netlist):
    """A block deck with signoff's header and cells in place of its own."""
    lines = Path(source).read_text().splitlines()
    if not lines:
        raise RunError(f"{source} is empty")
    body = []
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            path = words[1]
            if path.startswith("circuits/") and Path(path).stem in CELLS:
                continue
            if not os.path.isabs(path) and (ROOT / path).exists():
                line = f".include {ROOT / path}"
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def run(command, directory, log_name, source, cwd=None):
    with open(directory / log_name, "w") as log:
        status = subprocess.run(command, cwd=cwd or directory, stdout=log,
                                stderr=subprocess.STDOUT)
    text = (directory / log_name).read_text()
    if status.returncode != 0:
        raise RunError(f"{source} ended with status {status.returncode}")
    return text


def simulate(name, source, settings, files=None):
    directory = settings["dir"] / name
    directory.mkdir(parents=True, exist_ok=True)
    (directory / ".spiceinit").write_text(SPICEINIT)
    for file_name, text in (files or {}).items():
        (directory / file_name).write_text(text)
    deck = prepare_deck(ROOT / source, settings["header"], settings["netlist"])
    (directory / "run.sp").write_text(deck)
    text = run(["ngspice", "-b", "run.sp"], directory, "run.log", source)
    check_log(text, f"{name}/run.log")
    return directory, text


def light_subcircuit(currents_na):
    points = [(0.0, 0.0)]
    level = 0.0
    for index, current in enumerate(currents_na):
        start = (FIRST_CYCLE + index) * PERIOD_NS + 1.0
        points += [(start, level), (start + 0.5, current)]
        level = current
    lines = ["* light for benches/model/prbs64.sp, written by model/bench.py",
             ".subckt model_light OUT VSS", "Isignal OUT VSS pwl("]
    lines += [f"+ {time * 1e-9:.4e} {current * 1e-9:.4e}" for time, current in points]
    lines += ["+ )", ".ends model_light"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------


def chain_charges(rows, gain):
    """Charge at the comparator at each of the chain's named edges, in fC."""
    if gain <= 0:
        raise RunError("the front end's charge gain is not positive")
    names = list(CHAIN_EDGES_NS)
    volts = samples_at_edges(rows, [CHAIN_EDGES_NS[name] * 1e-9 for name in names], 1e-9)
    return {name: value / gain for name, value in zip(names, volts)}


def referred_to_bias(dac, idac_na):
    """DAC bench currents scaled from its ideal reference to the bias's IDAC."""
    if not idac_na > 0:
        raise RunError(f"the bias gives no DAC reference current ({idac_na} nA)")
    scale = idac_na / DAC_REFERENCE_NA
    return {name: value * scale for name, value in dac.items()}


def parameters_from(chain, gain, comparator, dac, sigma_fc):
    converter = ber.Dac(code0_na=dac["iin_code0_na"],
                        bits_na=[dac[f"bit{index}_na"] for index in range(6)],
                        half_na=dac["half_na"], quarter_na=dac["quarter_na"],
                        unit_na=dac["unit_na"])

    # The charge per current is taken at the 0.25 uA '1' of the ber row,
    # because the front end compresses a 2 uA bit slightly (1% at tt).
    weak_fc = chain["weak"] - chain["dark_before_weak"]
    window = weak_fc / (CHAIN_WEAK_NA * ber.FC_PER_NA_NS)
    if window <= 0:
        raise RunError("the chain's 0.25 uA bit gives no charge")
    residue = (chain["after_strong"] - chain["dark_before_strong"]) / CHAIN_STRONG_NA

    # dark window with the DAC held at its code
    steady_na = DARK_NA + converter.drawn_na(HELD_CODE, HELD_HALF)
    static = chain["dark_before_weak"] - window * steady_na * ber.FC_PER_NA_NS

    return ber.Parameters(window_ns=window, residue_fc_na=residue, static_fc=static,
                          offset_fc=comparator["offset_mv"] * 1e-3 / gain,
                          sigma_fc=sigma_fc, dac=converter, dark_na=DARK_NA)


def noisy_outcomes(settings, sigma, balance):
    directory = settings["dir"] / "noisy"
    directory.mkdir(parents=True, exist_ok=True)
    run(["make", "-s", "noisy-logic", f"BENCH={directory}"], directory, "make.log",
        "make noisy-logic", cwd=ROOT)
    vvp = directory / "noisy.vvp"
    if not vvp.exists():
        raise RunError("make noisy-logic wrote no noisy.vvp")
    text = run(["vvp", "-n", str(vvp), f"+sigma={sigma:.6f}", f"+balance={balance:.6f}",
                f"+calibrations={CALIBRATIONS}", f"+seed={SEED}"],
               directory, "noisy.log", "noisy logic bench")
    return read_histogram(text, "noisy logic bench")


def main(arguments):
    curve = arguments == ["--curve"]
    if arguments and not curve:
        raise RunError("usage: python3 -m model.bench [--curve]")
    try:
        settings = {"dir": Path(os.environ["SIGNOFF_DIR"]),
                    "header": os.environ["SIGNOFF_HEADER"],
                    "netlist": os.environ["SIGNOFF_NETLIST"]}
    except KeyError as missing:
        raise RunError(f"{missing.args[0]} is not set; run the bench through signoff")

    # block benches
    _, text = simulate("frontend", "benches/frontend.sp", settings)
    frontend = read_figures(text, FRONTEND_FIGURES, "frontend/run.log")
    gain = frontend["gain_v_per_fc"]
    directory, _ = simulate("noise", "benches/noise.sp", settings)
    text = run(["tclsh", str(ROOT / "scripts/noise.tcl"), str(directory)], directory,
               "noise.log", "scripts/noise.tcl")
    sigma_fc = read_figures(text, ["noise_fc"], "noise/noise.log")["noise_fc"]
    _, text = simulate("comparator", "benches/comparator.sp", settings)
    comparator = read_figures(text, COMPARATOR_FIGURES, "comparator/run.log")
    _, text = simulate("dac", "benches/dac.sp", settings)
    dac = read_figures(text, DAC_FIGURES, "dac/run.log")

    # Every DAC current mirrors IDAC, which the DAC bench replaces with an
    # ideal source, so the bias's own IDAC at the corner scales them all.
    _, text = simulate("bias", "benches/bias.sp", settings)
    idac_na = read_figures(text, ["idac_na"], "bias/run.log")["idac_na"]
    dac = referred_to_bias(dac, idac_na)

    # charge at the comparator, from the analog core
    directory, _ = simulate("chain", "benches/model/chain.sp", settings)
    rows = read_table((directory / "samples.dat").read_text(), SAMPLE_COLUMNS,
                      "chain/samples.dat")
    chain = chain_charges(rows, gain)

    parameters = parameters_from(chain, gain, comparator, dac, sigma_fc)
    for name in FRONTEND_FIGURES:
        say(name, frontend[name])
    say("chain_dark_fc", chain["dark_before_weak"])
    say("strong_window_ns", (chain["strong"] - chain["dark_before_strong"])
        / (CHAIN_STRONG_NA * ber.FC_PER_NA_NS))
    say("effective_window_ns", parameters.window_ns)
    say("residue_fc_per_ua", parameters.residue_fc_na * 1e3)
    say("static_fc", parameters.static_fc)
    say("offset_mv", comparator["offset_mv"])
    say("offset_fc", parameters.offset_fc)
    say("sigma_fc", sigma_fc)
    say("idac_na", idac_na)
    say("unit_na", dac["unit_na"])

    # transistors against the model over 64 bits
    if not curve:
        compare(parameters, gain, settings)

    # calibration outcomes from the noisy logic bench
    balance = ber.balance_half_steps(parameters)
    sigma_steps = ber.sigma_half_steps(parameters)
    say("balance_half_steps", balance)
    say("sigma_half_steps", sigma_steps)
    outcomes = noisy_outcomes(settings, sigma_steps, balance)

    # '1' current at the target ratios, outside CI
    if curve:
        floor = ber.ratio_floor(parameters, outcomes)
        say("ber_floor", floor)
        for exponent in (9, 12):
            if floor > 10.0 ** -exponent:
                say(f"one_na_at_1e{exponent}_reached", 0)
            else:
                say(f"one_na_at_1e{exponent}",
                    ber.one_current_for(parameters, outcomes, 10.0 ** -exponent))
    else:
        report_ber(parameters, outcomes)

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    say("cpu_minutes", sum(item.ru_utime + item.ru_stime for item in usage) / 60)


def compare(parameters, gain, settings):
    bits = ber.prbs7(AGREEMENT)
    currents = ber.photocurrents(bits, ONE_LEVELS_NA, ZERO_NA)
    directory, _ = simulate("prbs64", "benches/model/prbs64.sp", settings,
                            files={"light.spice": light_subcircuit(currents)})
    rows = read_table((directory / "samples.dat").read_text(), SAMPLE_COLUMNS,
                      "prbs64/samples.dat")
    due = [(FIRST_CYCLE + 1 + index) * PERIOD_NS * 1e-9 for index in range(AGREEMENT)]
    measured = [volts / gain for volts in samples_at_edges(rows, due, 1e-9)]
    predicted = ber.sampled_charges(parameters, currents, HELD_CODE, HELD_HALF, periodic=False)
    table = ["bit light_na model_fc transistor_fc"]
    table += [f"{bit} {light:g} {model:.4f} {transistor:.4f}"
              for bit, (light, model, transistor) in enumerate(zip(currents, predicted, measured))]
    (directory / "agreement.txt").write_text("\n".join(table) + "\n")
    index, ratio = ber.agreement(predicted, measured)
    say("agreement_bit", index)
    say("agreement_model_fc", predicted[index])
    say("agreement_transistor_fc", measured[index])
    say("agreement", ratio)


def report_ber(parameters, outcomes):
    bits = ber.prbs7(127)
    currents = ber.photocurrents(bits, [BER_ONE_NA], ZERO_NA)
    per_outcome = {}
    for result, share in outcomes.items():
        code, half = ber.operating_code(result, THR)
        per_outcome[result] = ber.error_probabilities(parameters, bits, currents, code, half)
        say(f"result_{result}_share", share)
        say(f"result_{result}_ber", max(per_outcome[result]))
    likely = max(outcomes, key=outcomes.get)
    code, half = ber.operating_code(likely, THR)
    margin_one, margin_zero = ber.margins_fc(parameters, bits, currents, code, half)
    threshold = parameters.offset_fc - ber.sampled_charges(parameters, [0.0], code, half,
                                                            periodic=False)[0]
    say("likely_result", likely)
    say("threshold_fc", threshold)
    say("margin_one_fc", margin_one)
    say("margin_zero_fc", margin_zero)
    index, value = ber.worst(ber.weighted_probabilities(outcomes, per_outcome))
    say("ber_bit", index)
    say("ber_unseen_bound",
        ber.unseen_bound(parameters, outcomes, CALIBRATIONS, bits, currents, THR))
    say("ber", value)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (RunError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
