"""Model bench: block runs of the chain at one corner, then the SystemVerilog model."""

from concurrent.futures import ThreadPoolExecutor
import math
import os
import re
import subprocess
import sys

import numpy as np

from model.fit import cubic_terms, fit_detector, fit_knee, knee, knee_rms_db, tone
from model.netlists import NetlistError, core_ports, logical_lines, top_cells
from rf.noise import noise_figure
from rf.readers import RfError, find_plot, read_raw
from rf.twotone import from_raw, phasor, read_record, tones, whole_record

FREQUENCY = 2.44e9
R0 = 50.0

# Available power of each step of the transient runs, dBm at RFIN
COMPRESSION_DBM = [-50, -40, -30, -25, -20, -16, -12]
DETECTOR_DBM = [-30, -25, -20]

# Each compression step lasts STEP_NS and is read over its last WINDOW_CYCLES
STEP_NS = 12
WINDOW_CYCLES = 12
# Each detector step lasts DETECTOR_STEP_NS and ATEST is averaged over its last 10 ns
DETECTOR_STEP_NS = 160

# Two-tone runs, settled and recorded as benches/twotone.sp does: 2 ps steps,
# then a record on whole bins of both tones and of their spacing. The chain
# and the model run at the bench's level, the blocks well below their
# compression.
TONES_HZ = (2.440e9, 2.445e9)
SETTLE_NS = 60
RECORD_NS = 200
CHAIN_TONE_DBM = -40
BLOCK_TONE_DBM = -45

# ngspice runs of one corner that go at once; at tt on an idle machine three
# took the bench from 4.5 to 2.0 minutes with the same figures
DECK_JOBS = 3


class BenchError(Exception):
    """A run that failed or a figure that could not be taken."""


def emf(dbm):
    """EMF amplitude of a 50 ohm source of this available power."""
    return math.sqrt(8 * R0 * 1e-3 * 10 ** (dbm / 10))


# Fixtures shared by every deck

def macro(suffix, cell, rfin, rfout, extra="", detector=False):
    """One instance of the chain or of its amplifier, with the RF benches' surroundings.

    The mode lines sit at their levels after reset through 1 kohm, or in
    detector mode with DET_EN and SEL3 high, and the pins are bonded
    through the package of spice/package.spice at its default bonds. The
    amplifier has no RFIN, given as None.
    """
    high = {"det_en", "sel3"} if detector else set()
    lines = [f"* {cell} {suffix}",
             f"Iref_{suffix} 0 iref_{suffix} 10u",
             f"Riref_{suffix} iref_{suffix} 0 10meg"]
    for line in ("pd", "det_en", "sel3", "sel2", "sel1", "sel0"):
        lines.append(f"R{line}_{suffix} {line}_{suffix} {'vdd' if line in high else '0'} 1k")
    nodes = [rfin] * (rfin is not None) + [rfout]
    nodes += [f"{pin}_{suffix}" for pin in ("iref", "atest", "pd", "det_en", "sel3", "sel2", "sel1", "sel0")]
    nodes += [f"vdd_{suffix}", f"vss_{suffix}", f"vssin_{suffix}"] + extra.split()
    lines += [f"Xpackage_{suffix} vdd vdd_{suffix} vss_{suffix} vssin_{suffix} 0 package",
              " ".join([f"X{suffix}"] + nodes + [cell])]
    if not detector:
        lines += [f"Ratest_{suffix} atest_{suffix} 0 1meg", f"Catest_{suffix} atest_{suffix} 0 10p"]
    return lines


def deck(title, env, body, control, sparse=False):
    lines = [title,
             f".include {env['header']}",
             f".include {env['netlist']}",
             f".include {env['tops']}",
             f"Vdd vdd 0 {env['vdd']}"]
    if sparse:
        lines.append(".options sparse")
    lines += body + [".control", "set num_threads=1"] + control + [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(env, name, text):
    path = os.path.join(env["dir"], f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(env["dir"], f"{name}.log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", path], cwd=env["dir"], stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        output = handle.read()
    errors = [line for line in output.splitlines()
              if re.match(r"^\s*(error|fatal)", line, re.IGNORECASE) or "singular matrix" in line.lower()
              or "timestep too small" in line.lower() or "simulation(s) aborted" in line.lower()]
    if status != 0 or errors:
        raise BenchError(f"{name}: ngspice failed (status {status}): {'; '.join(errors[:3]) or 'see ' + log}")
    return output


# The blocks: the input network and the amplifier, each a cell of its own
# (model/netlists.py), joined at every net they share in the chain: G1, the
# VSS_IN bond that L_ESD and L_S return through, and the die's VDD and VSS.

def blocks(source):
    """The joined blocks, driven into RFIN from SOURCE (node src_b) through 50 ohm."""
    body = macro("b", "nahla_amplifier", None, "rfout_b", "g1_b")
    body += source + ["Rs_b src_b rfin_b 50 noisy=0", "Rl_b rfout_b 0 50 noisy=0",
                      "Xnetwork_b rfin_b g1_b vdd_b vss_b vssin_b nahla_input_network"]
    return body


def block_of(element):
    """The block that a noise element of the joined blocks belongs to, else None.

    The amplifier takes the package and the bench's bias and mode lines.
    """
    parts = element.lower().split(".")
    if "xnetwork_b" in parts:
        return "input"
    if any(part == "xb" or part.endswith("_b") for part in parts):
        return "amplifier"
    return None


# Gains and noise: the chain, and the joined blocks with each block's noise
# referred to the source EMF

def gains_and_noise(env):
    body = macro("c", "nahla_top", "rfin_c", "rfout_c")
    body += ["Vs_c src_c 0 dc 0 ac 1", "Rs_c src_c rfin_c 50 noisy=0", "Rl_c rfout_c 0 50 noisy=0"]
    body += blocks(["Vs_b src_b 0 dc 0 ac 1"])

    nodes = ["rfout_c", "g1_b", "xb.d1", "rfout_b"]
    control = [f"ac lin 1 {FREQUENCY} {FREQUENCY}", f"write ac.raw {' '.join(f'v({node})' for node in nodes)}"]
    for number, (output, source) in enumerate([("rfout_c", "vs_c"), ("rfout_b", "vs_b")], 1):
        control += [f"noise v({output}) {source} lin 1 {FREQUENCY} {FREQUENCY} 1",
                    f"setplot noise{number}", f"write noise_{output}.raw"]
    simulate(env, "noise", deck("NAHLA model: gains and noise of the chain and its blocks", env, body, control,
                                sparse=True))

    ac = os.path.join(env["dir"], "ac.raw")
    plot = find_plot(ac, read_raw(ac), "v(rfout_b)")
    voltage = {node: complex(plot.vectors[plot.find(f"v({node})")][0]) for node in nodes}
    if not all(abs(value) > 0 and math.isfinite(abs(value)) for value in voltage.values()):
        raise BenchError(f"{ac}: a node of the chain or of the blocks carries no signal")

    chain = noise_figure(ac, os.path.join(env["dir"], "noise_rfout_c.raw"), node="rfout_c", frequency=FREQUENCY)
    joined = noise_figure(ac, os.path.join(env["dir"], "noise_rfout_b.raw"), node="rfout_b", frequency=FREQUENCY)

    # Each element's share of the output noise, summed by block; nothing else may add any
    block = {"input": 0.0, "amplifier": 0.0}
    for percent, element in joined.shares:
        owner = block_of(element)
        if owner:
            block[owner] += percent / 100 * joined.output_psd
        elif percent > 1e-4:
            raise BenchError(f"noise_rfout_b.raw: {element} belongs to neither block")

    referred = abs(joined.gain) ** 2 * 4 * R0
    # S21 of the chain: 1 V of EMF through 50 ohm into a 50 ohm load
    return {"chain_s21": 2 * voltage["rfout_c"],
            "chain_nf_db": chain.nf_db,
            "input_gain": abs(voltage["g1_b"]),
            "stage1_gain": abs(voltage["xb.d1"] / voltage["g1_b"]),
            "stage2_gain": abs(voltage["rfout_b"] / voltage["xb.d1"]),
            "input_noise_w_hz": block["input"] / referred,
            "amplifier_noise_w_hz": block["amplifier"] / referred}


# Compression: the joined blocks, stepped in level

def staircase(name, levels, step, ramp=1e-9):
    points = ["0", "0"]
    for index, level in enumerate(levels):
        start = index * step
        points += [f"{start + ramp:.6g}", f"{level:.6g}", f"{start + step:.6g}", f"{level:.6g}"]
    return (f"B{name} src_{name} 0 V = pwl(time, {', '.join(points)}) * sin({2 * math.pi * FREQUENCY:.10g} * time)")


def compression(env):
    step = STEP_NS * 1e-9
    levels = [emf(dbm) for dbm in COMPRESSION_DBM]
    body = blocks([staircase("b", levels, step)])

    stop = step * len(levels)
    names = ("g1_b", "xb.d1", "rfout_b")
    control = [f"save {' '.join(f'v({name})' for name in names)}", f"tran 2p {stop:.6g} 0 10p",
               "write compression.raw"]
    simulate(env, "compression", deck("NAHLA model: compression of the blocks", env, body, control))

    raw = os.path.join(env["dir"], "compression.raw")
    plot = find_plot(raw, read_raw(raw), "v(rfout_b)")
    time = np.real(plot.scale)
    window = WINDOW_CYCLES / FREQUENCY
    amplitudes = {name: [] for name in names}
    for index in range(len(levels)):
        end = (index + 1) * step
        for name, values in amplitudes.items():
            values.append(tone(time, np.real(plot.vectors[plot.find(f"v({name})")]), FREQUENCY, end - window, end))
    return {"stage1": (amplitudes["g1_b"], amplitudes["xb.d1"]),
            "stage2": (amplitudes["xb.d1"], amplitudes["rfout_b"])}


# Two tones: the stages' third-order terms, and the whole chain's IIP3

def two_tones(name, amplitude):
    return [f"Vtone1_{name} tone1_{name} 0 SIN(0 {amplitude:.6g} {TONES_HZ[0]:.6g})",
            f"Vtone2_{name} src_{name} tone1_{name} SIN(0 {amplitude:.6g} {TONES_HZ[1]:.6g})"]


def two_tone_control(raw, vectors):
    saved = " ".join(vectors)
    return [f"save {saved}", f"tran 2p {SETTLE_NS + RECORD_NS}n {SETTLE_NS}n 2p", f"linearize {saved}",
            f"write {raw} {saved}"]


def cubic_run(env):
    """Each stage's third-order term, from two tones through the joined blocks."""
    body = blocks(two_tones("b", emf(BLOCK_TONE_DBM)))
    vectors = ["v(g1_b)", "v(xb.d1)", "v(rfout_b)"]
    simulate(env, "cubic", deck("NAHLA model: two tones through the blocks", env, body,
                                two_tone_control("cubic.raw", vectors)))

    time, waves = read_record(os.path.join(env["dir"], "cubic.raw"), vectors)
    time, waves = whole_record(time, waves, *TONES_HZ)
    g1, d1, rfout = ([phasor(time, wave, frequency) for frequency in tones(*TONES_HZ)] for wave in waves)

    # The model's G1 is linear, so stage 1 carries every product that reaches D1
    return {"stage1": cubic_terms(g1, d1), "stage2": cubic_terms(d1, rfout, carried=True)}


def chain_two_tone(env):
    body = macro("c", "nahla_top", "rfin_c", "rfout_c")
    body += two_tones("c", emf(CHAIN_TONE_DBM)) + ["Rs_c src_c rfin_c 50", "Rl_c rfout_c 0 50"]
    simulate(env, "twotone", deck("NAHLA model: two tones through the chain", env, body,
                                  two_tone_control("twotone.raw", ["v(rfout_c)", "v(src_c)"])))
    return from_raw(os.path.join(env["dir"], "twotone.raw"), *TONES_HZ, output="v(rfout_c)", source="v(src_c)")


# Detector: the chain in detector mode, RFOUT into 50 ohm, stepped in level

def detector(env):
    step = DETECTOR_STEP_NS * 1e-9
    levels = [0.0] + [emf(dbm) for dbm in DETECTOR_DBM]
    body = macro("c", "nahla_top", "rfin_c", "rfout_c", detector=True)
    body += ["* ATEST into the tester's 1 Mohm without its 10 pF, which sets only the settling",
             f"Ratest_c atest_c 0 1meg",
             staircase("c", levels, step), "Rs_c src_c rfin_c 50", "Rl_c rfout_c 0 50"]
    stop = step * len(levels)
    control = ["save v(atest_c) v(rfout_c)", f"tran 10p {stop:.6g} 0 20p", "write detector.raw"]
    simulate(env, "detector", deck("NAHLA model: detector transfer", env, body, control))

    raw = os.path.join(env["dir"], "detector.raw")
    plot = find_plot(raw, read_raw(raw), "v(atest_c)")
    time = np.real(plot.scale)
    atest = np.real(plot.vectors[plot.find("v(atest_c)")])
    rfout = np.real(plot.vectors[plot.find("v(rfout_c)")])
    powers, levels_v = [], []
    for index in range(len(levels)):
        end = (index + 1) * step
        grid = np.linspace(end - 10e-9, end, 2001)
        levels_v.append(float(np.mean(np.interp(grid, time, atest))))
        wave = np.interp(grid, time, rfout)
        powers.append(float(np.mean((wave - wave.mean()) ** 2) / R0))
    # Settling: time for ATEST to cover 63 % of its first step
    first = (time >= step) & (time <= 2 * step)
    target = levels_v[0] + (1 - math.exp(-1)) * (levels_v[1] - levels_v[0])
    crossing = time[first][np.argmax(atest[first] >= target)] if np.any(atest[first] >= target) else None
    if crossing is None:
        raise BenchError("detector: ATEST never covers 63 % of its first step")
    return {"powers": powers, "atest": levels_v, "tau": crossing - step}


# The SystemVerilog model

def run_model(env, parameters, tone_dbm):
    path = os.path.join(env["dir"], "model.params")
    with open(path, "w") as handle:
        handle.write(f"# NAHLA model parameters, corner {env['corner']}\n")
        for name, value in parameters.items():
            handle.write(f"{name} {value:.9g}\n")
    binary = os.path.join(env["dir"], "model.vvp")
    root = env["root"]
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", binary, os.path.join(root, "model/nahla_chain.sv"),
                                  os.path.join(root, "model/nahla_chain_tb.sv")],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"the model does not compile: {compile_run.stderr.strip()}")
    model_run = subprocess.run(["vvp", "-n", binary, f"+nahla_params={path}", f"+tone_dbm={tone_dbm}"],
                               capture_output=True, text=True, cwd=env["dir"])
    with open(os.path.join(env["dir"], "model.log"), "w") as handle:
        handle.write(model_run.stdout + model_run.stderr)
    if model_run.returncode != 0 or "FATAL" in model_run.stdout + model_run.stderr:
        raise BenchError(f"the model failed (status {model_run.returncode}): {model_run.stdout.strip()[-300:]}")
    figures = {}
    for line in model_run.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    for name in ("s21_db", "iip3_dbm", "iip3_swapped_dbm", "iip3_small_dbm", "nf_db", "det_rise_mv"):
        if name not in figures or not math.isfinite(figures[name]):
            raise BenchError(f"the model printed no {name}")
    return figures


def environment():
    env = {}
    for key in ("DIR", "HEADER", "NETLIST", "VDD", "CORNER"):
        value = os.environ.get(f"SIGNOFF_{key}")
        if not value:
            raise BenchError(f"SIGNOFF_{key} is not set")
        env[key.lower()] = value
    env["root"] = os.getcwd()
    float(env["vdd"])
    return env


def main():
    env = environment()

    # The chain, and the same elements as the input network and the amplifier
    with open(env["netlist"]) as handle:
        lines = logical_lines(handle.read())
    includes, chain, cells = top_cells(os.path.join(env["root"], "spice/nahla_top.spice"), lines,
                                       core_ports(lines, env["netlist"]))
    env["tops"] = os.path.join(env["dir"], "tops.spice")
    with open(env["tops"], "w") as handle:
        package = ".include " + os.path.join(env["root"], "spice/package.spice")
        handle.write("\n".join(["* The chain and its blocks"] + includes + [package] + chain + cells) + "\n")

    # The five decks are independent: they run DECK_JOBS at a time, the
    # longest first, each ngspice on one thread
    with ThreadPoolExecutor(max_workers=DECK_JOBS) as pool:
        futures = [pool.submit(run, env) for run in (cubic_run, detector, chain_two_tone, compression,
                                                     gains_and_noise)]
        terms, det, chain, runs, small = (future.result() for future in futures)
    # The larger product of each stage sets its term, as the worse product sets IIP3
    c3 = {stage: max(abs(value) for value in terms[stage]) for stage in ("stage1", "stage2")}
    knees = {stage: knee(value) for stage, value in c3.items()}
    single_tone = {stage: fit_knee(*runs[stage], small[f"{stage}_gain"]) for stage in runs}
    det_fit = fit_detector(det["powers"], det["atest"])

    parameters = {
        "input_gain": small["input_gain"],
        "input_noise_w_hz": small["input_noise_w_hz"],
        "amplifier_noise_w_hz": small["amplifier_noise_w_hz"],
        "stage1_gain": small["stage1_gain"],
        "stage1_c3": c3["stage1"],
        "stage2_gain": small["stage2_gain"],
        "stage2_c3": c3["stage2"],
        "det_v0": det_fit["v0"],
        "det_slope_v_w": det_fit["slope"],
        "det_psat_w": det_fit["psat"],
        "det_tau_s": det["tau"],
    }
    model = run_model(env, parameters, CHAIN_TONE_DBM)

    chain_s21_db = 20 * math.log10(abs(small["chain_s21"]))
    chain_rise_mv = 1000 * (det["atest"][DETECTOR_DBM.index(-20) + 1] - det["atest"][DETECTOR_DBM.index(-30) + 1])
    model_iip3_dbm = min(model["iip3_dbm"], model["iip3_swapped_dbm"])
    figures = [
        ("s21_err_db", abs(model["s21_db"] - chain_s21_db)),
        ("iip3_dbm", model_iip3_dbm),
        ("iip3_err_db", abs(model_iip3_dbm - chain.iip3_worst_dbm)),
        ("chain_iip3_dbm", chain.iip3_worst_dbm),
        ("model_iip3_small_dbm", model["iip3_small_dbm"]),
        ("model_s21_db", model["s21_db"]),
        ("chain_s21_db", chain_s21_db),
        ("model_nf_db", model["nf_db"]),
        ("chain_nf_db", small["chain_nf_db"]),
        ("model_det_rise_mv", model["det_rise_mv"]),
        ("chain_det_rise_mv", chain_rise_mv),
        ("chain_gain_db", chain.gain_db),
        ("stage1_c3", c3["stage1"]),
        ("stage2_c3", c3["stage2"]),
        ("stage1_knee_mv", 1000 * knees["stage1"]),
        ("stage2_knee_mv", 1000 * knees["stage2"]),
        ("stage1_knee_rms_db", knee_rms_db(*runs["stage1"], knees["stage1"])),
        ("stage2_knee_rms_db", knee_rms_db(*runs["stage2"], knees["stage2"])),
        ("stage1_single_tone_knee_mv", 1000 * single_tone["stage1"]["vsat"] / small["stage1_gain"]),
        ("stage2_single_tone_knee_mv", 1000 * single_tone["stage2"]["vsat"] / small["stage2_gain"]),
        ("det_fit_rms_mv", 1000 * det_fit["rms"]),
    ]
    for name, value in figures:
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, NetlistError, RfError, OSError, ValueError) as error:
        print(f"error: {' '.join(str(error).split())}", file=sys.stderr)
        sys.exit(1)
