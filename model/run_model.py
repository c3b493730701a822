"""Model bench: block runs of the chain at one corner, then the SystemVerilog model."""

import math
import os
import re
import subprocess
import sys

import numpy as np

from model.fit import cubic_terms, fit_detector, fit_knee, knee, knee_rms_db, tone
from model.netlists import NetlistError, core_ports, logical_lines, top_cells
from rf.noise import BOLTZMANN, T0, noise_figure
from rf.readers import RfError, find_plot, read_raw
from rf.twotone import from_raw, phasor, read_record, tones, whole_record

FREQUENCY = 2.44e9
OMEGA = 2 * math.pi * FREQUENCY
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
# and the model run at the bench's level, the amplifier well below its
# compression.
TONES_HZ = (2.440e9, 2.445e9)
SETTLE_NS = 120
RECORD_NS = 200
CHAIN_TONE_DBM = -40
AMPLIFIER_TONE_DBM = -45


class BenchError(Exception):
    """A run that failed or a figure that could not be taken."""


def emf(dbm):
    """EMF amplitude of a 50 ohm source of this available power."""
    return math.sqrt(8 * R0 * 1e-3 * 10 ** (dbm / 10))


# Fixtures shared by every deck

def macro(suffix, cell, rfin, rfout, extra="", detector=False):
    """One instance of the chain or of its split copy, with the RF benches' surroundings.

    The mode lines sit at their levels after reset through 1 kohm, or in
    detector mode with DET_EN and SEL3 high, and the pins are bonded
    through the package of spice/package.spice at its default bonds.
    """
    high = {"det_en", "sel3"} if detector else set()
    lines = [f"* {cell} {suffix}",
             f"Iref_{suffix} 0 iref_{suffix} 10u",
             f"Riref_{suffix} iref_{suffix} 0 10meg"]
    for line in ("pd", "det_en", "sel3", "sel2", "sel1", "sel0"):
        lines.append(f"R{line}_{suffix} {line}_{suffix} {'vdd' if line in high else '0'} 1k")
    nodes = [rfin, rfout] + [f"{pin}_{suffix}" for pin in ("iref", "atest", "pd", "det_en", "sel3", "sel2",
                                                           "sel1", "sel0")]
    nodes += [f"vdd_{suffix}", f"vss_{suffix}", f"vssin_{suffix}"] + extra.split()
    lines += [f"Xpackage_{suffix} vdd vdd_{suffix} vss_{suffix} vssin_{suffix} package",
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


# Small signal: the chain and each block as S-parameters at 2.44 GHz

def small_signal(env):
    body = macro("c", "nahla_top", "rfin_c", "rfout_c")
    body += ["Vp1 rfin_c 0 dc 0 ac 1 portnum 1 z0 50",
             "Vp2 rfout_c 0 dc 0 ac 0 portnum 2 z0 50"]

    # Input network, RFIN to G1; the core's G1 grounded at RF, since it is biased from VB1
    body += macro("a", "nahla_top_split", "rfin_a", "rfout_a", "g1_a g1b_a")
    body += ["Rout_a rfout_a 0 50", "Cground_a g1b_a vss_a 1u",
             "Vp3 rfin_a 0 dc 0 ac 0 portnum 3 z0 50",
             "Vp4 g1_a 0 dc 0 ac 0 portnum 4 z0 50"]

    # Amplifier, G1 to RFOUT; the input network terminated
    body += macro("b", "nahla_top_split", "rfin_b", "rfout_b", "g1_b g1b_b")
    body += ["Rin_b rfin_b 0 50", "Rg_b g1_b vss_b 50",
             "Vp5 p5 0 dc 0 ac 0 portnum 5 z0 50", "Cblock_b p5 g1b_b 1u",
             "Vp6 rfout_b 0 dc 0 ac 0 portnum 6 z0 50"]

    control = [f"sp lin 1 {FREQUENCY} {FREQUENCY}", "write sp.raw"]
    simulate(env, "small_signal", deck("NAHLA model: S-parameters of the chain and its blocks", env, body, control))

    raw = os.path.join(env["dir"], "sp.raw")
    plot = find_plot(raw, read_raw(raw), "s_1_1")
    s = {}
    for i in range(1, 7):
        for j in range(1, 7):
            name = plot.find(f"s_{i}_{j}")
            if name is None:
                raise BenchError(f"{raw}: no s_{i}_{j}")
            value = complex(plot.vectors[name][0])
            if not math.isfinite(abs(value)):
                raise BenchError(f"{raw}: s_{i}_{j} is {value}")
            s[i, j] = value
    return s


def block_figures(s):
    """Thevenin view of the input network at G1 and the amplifier's input impedance."""
    input_gain = s[4, 3] / (1 - s[4, 4])
    input_zout = R0 * (1 + s[4, 4]) / (1 - s[4, 4])
    amplifier_zin = R0 * (1 + s[5, 5]) / (1 - s[5, 5])
    amplifier_gain = s[6, 5] / (1 + s[5, 5])
    return {"input_gain": input_gain, "input_zout": input_zout, "amplifier_zin": amplifier_zin,
            "amplifier_gain": amplifier_gain, "chain_s21": s[2, 1]}


def source_impedance(name, node, source, impedance):
    """A noiseless series R and L (or C) that gives IMPEDANCE at 2.44 GHz, DC-blocked into NODE."""
    lines = [f"Rsrc_{name} {source} mid_{name} {impedance.real:.6g} noisy=0",
             f"Cblock_{name} end_{name} {node} 1u"]
    if impedance.imag >= 0:
        lines.append(f"Lsrc_{name} mid_{name} end_{name} {max(impedance.imag, 1e-3) / OMEGA:.6g}")
    else:
        lines.append(f"Csrc_{name} mid_{name} end_{name} {-1 / (OMEGA * impedance.imag):.6g}")
    return lines


# Noise: the chain, the input network from 50 ohm, the amplifier from the
# input network's output impedance

def noise(env, blocks):
    body = macro("c", "nahla_top", "rfin_c", "rfout_c")
    body += ["Vs_c src_c 0 dc 0 ac 1", "Rs_c src_c rfin_c 50 noisy=0", "Rl_c rfout_c 0 50 noisy=0"]
    body += macro("a", "nahla_top_split", "rfin_a", "rfout_a", "g1_a g1b_a")
    body += ["Vs_a src_a 0 dc 0 ac 1", "Rs_a src_a rfin_a 50 noisy=0", "Rout_a rfout_a 0 50 noisy=0",
             "Cground_a g1b_a vss_a 1u", "* G1 left open, with a DC path past C_ESD", "Rdc_a g1_a 0 1g noisy=0"]
    body += macro("b", "nahla_top_split", "rfin_b", "rfout_b", "g1_b g1b_b")
    body += ["Rin_b rfin_b 0 50 noisy=0", "Rg_b g1_b vss_b 50 noisy=0",
             "Vs_b src_b 0 dc 0 ac 1", "Rl_b rfout_b 0 50 noisy=0"]
    body += source_impedance("b", "g1b_b", "src_b", blocks["input_zout"])

    control = [f"ac lin 1 {FREQUENCY} {FREQUENCY}", "write ac.raw v(rfout_c) v(g1_a) v(rfout_b) v(g1b_b) v(xb.d1)"]
    for number, (output, source) in enumerate([("rfout_c", "vs_c"), ("g1_a", "vs_a"), ("rfout_b", "vs_b")], 1):
        control += [f"noise v({output}) {source} lin 1 {FREQUENCY} {FREQUENCY} 1",
                    f"setplot noise{number}", f"write noise_{output}.raw"]
    simulate(env, "noise", deck("NAHLA model: noise of the chain and its blocks", env, body, control, sparse=True))

    ac = os.path.join(env["dir"], "ac.raw")
    results = {output: noise_figure(ac, os.path.join(env["dir"], f"noise_{output}.raw"), node=output,
                                    frequency=FREQUENCY)
               for output in ("rfout_c", "g1_a", "rfout_b")}
    plot = find_plot(ac, read_raw(ac), "v(xb.d1)")
    nodes = {name: complex(plot.vectors[plot.find(f"v({name})")][0]) for name in ("g1b_b", "xb.d1", "rfout_b")}
    if not all(abs(value) > 0 for value in nodes.values()):
        raise BenchError(f"{ac}: a node of the amplifier carries no signal")

    network = results["g1_a"]
    amplifier = results["rfout_b"]
    return {"chain_nf_db": results["rfout_c"].nf_db,
            "input_noise_w_hz": network.output_psd / abs(network.gain) ** 2 / (4 * R0),
            "amplifier_noise_w_hz": amplifier.output_psd / abs(amplifier.gain) ** 2
            / (4 * blocks["input_zout"].real),
            "stage1_gain": abs(nodes["xb.d1"] / nodes["g1b_b"]),
            "stage2_gain": abs(nodes["rfout_b"] / nodes["xb.d1"])}


# Compression: the amplifier on its own terminations, stepped in level

def staircase(name, levels, step, ramp=1e-9):
    points = ["0", "0"]
    for index, level in enumerate(levels):
        start = index * step
        points += [f"{start + ramp:.6g}", f"{level:.6g}", f"{start + step:.6g}", f"{level:.6g}"]
    return (f"B{name} src_{name} 0 V = pwl(time, {', '.join(points)}) * sin({2 * math.pi * FREQUENCY:.10g} * time)")


def compression(env, blocks):
    step = STEP_NS * 1e-9
    levels = [emf(dbm) * abs(blocks["input_gain"]) for dbm in COMPRESSION_DBM]
    body = macro("b", "nahla_top_split", "rfin_b", "rfout_b", "g1_b g1b_b")
    body += [staircase("b", levels, step), "Rin_b rfin_b 0 50", "Rg_b g1_b vss_b 50", "Rl_b rfout_b 0 50"]
    body += source_impedance("b", "g1b_b", "src_b", blocks["input_zout"])

    stop = step * len(levels)
    control = ["save v(g1b_b) v(xb.d1) v(rfout_b)", f"tran 2p {stop:.6g} 0 10p", "write compression.raw"]
    simulate(env, "compression", deck("NAHLA model: compression of the amplifier", env, body, control))

    raw = os.path.join(env["dir"], "compression.raw")
    plot = find_plot(raw, read_raw(raw), "v(rfout_b)")
    time = np.real(plot.scale)
    window = WINDOW_CYCLES / FREQUENCY
    amplitudes = {name: [] for name in ("g1b_b", "xb.d1", "rfout_b")}
    for index in range(len(levels)):
        end = (index + 1) * step
        for name, values in amplitudes.items():
            values.append(tone(time, np.real(plot.vectors[plot.find(f"v({name})")]), FREQUENCY, end - window, end))
    return {"stage1": (amplitudes["g1b_b"], amplitudes["xb.d1"]),
            "stage2": (amplitudes["xb.d1"], amplitudes["rfout_b"])}


# Two tones: the amplifier's third-order terms, and the whole chain's IIP3

def two_tones(name, amplitude):
    return [f"Vtone1_{name} tone1_{name} 0 SIN(0 {amplitude:.6g} {TONES_HZ[0]:.6g})",
            f"Vtone2_{name} src_{name} tone1_{name} SIN(0 {amplitude:.6g} {TONES_HZ[1]:.6g})"]


def two_tone_control(raw, vectors):
    saved = " ".join(vectors)
    return [f"save {saved}", f"tran 2p {SETTLE_NS + RECORD_NS}n {SETTLE_NS}n 2p", f"linearize {saved}",
            f"write {raw} {saved}"]


def cubic_run(env, blocks):
    """Each stage's third-order term, from two tones through the amplifier as in the compression run."""
    body = macro("b", "nahla_top_split", "rfin_b", "rfout_b", "g1_b g1b_b")
    body += two_tones("b", emf(AMPLIFIER_TONE_DBM) * abs(blocks["input_gain"]))
    body += ["Rin_b rfin_b 0 50", "Rg_b g1_b vss_b 50", "Rl_b rfout_b 0 50"]
    body += source_impedance("b", "g1b_b", "src_b", blocks["input_zout"])
    vectors = ["v(g1b_b)", "v(xb.d1)", "v(rfout_b)"]
    simulate(env, "cubic", deck("NAHLA model: two tones through the amplifier", env, body,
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

    # The chain, and the chain cut at G1 into its input network and its amplifier
    with open(env["netlist"]) as handle:
        lines = logical_lines(handle.read())
    includes, chain, split = top_cells(os.path.join(env["root"], "spice/nahla_top.spice"), lines,
                                       core_ports(lines, env["netlist"]))
    env["tops"] = os.path.join(env["dir"], "tops.spice")
    with open(env["tops"], "w") as handle:
        package = ".include " + os.path.join(env["root"], "spice/package.spice")
        handle.write("\n".join(["* The chain and its blocks"] + includes + [package] + chain + split) + "\n")

    blocks = block_figures(small_signal(env))
    noise_figures = noise(env, blocks)
    # The larger product of each stage sets its term, as the worse product sets IIP3
    terms = cubic_run(env, blocks)
    c3 = {stage: max(abs(value) for value in terms[stage]) for stage in ("stage1", "stage2")}
    knees = {stage: knee(value) for stage, value in c3.items()}
    runs = compression(env, blocks)
    single_tone = {stage: fit_knee(*runs[stage], noise_figures[f"{stage}_gain"]) for stage in runs}
    det = detector(env)
    det_fit = fit_detector(det["powers"], det["atest"])
    chain = chain_two_tone(env)

    # The amplifier's voltage gain from G1 is the product of its two stages
    stage2_gain = abs(blocks["amplifier_gain"]) / noise_figures["stage1_gain"]
    parameters = {
        "input_gain": abs(blocks["input_gain"]),
        "input_zout_re": blocks["input_zout"].real,
        "input_zout_im": blocks["input_zout"].imag,
        "input_noise_w_hz": noise_figures["input_noise_w_hz"],
        "amplifier_zin_re": blocks["amplifier_zin"].real,
        "amplifier_zin_im": blocks["amplifier_zin"].imag,
        "amplifier_noise_w_hz": noise_figures["amplifier_noise_w_hz"],
        "stage1_gain": noise_figures["stage1_gain"],
        "stage1_c3": c3["stage1"],
        "stage2_gain": stage2_gain,
        "stage2_c3": c3["stage2"],
        "det_v0": det_fit["v0"],
        "det_slope_v_w": det_fit["slope"],
        "det_psat_w": det_fit["psat"],
        "det_tau_s": det["tau"],
    }
    model = run_model(env, parameters, CHAIN_TONE_DBM)

    chain_s21_db = 20 * math.log10(abs(blocks["chain_s21"]))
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
        ("chain_nf_db", noise_figures["chain_nf_db"]),
        ("model_det_rise_mv", model["det_rise_mv"]),
        ("chain_det_rise_mv", chain_rise_mv),
        ("chain_gain_db", chain.gain_db),
        ("stage1_c3", c3["stage1"]),
        ("stage2_c3", c3["stage2"]),
        ("stage1_knee_mv", 1000 * knees["stage1"]),
        ("stage2_knee_mv", 1000 * knees["stage2"]),
        ("stage1_knee_rms_db", knee_rms_db(*runs["stage1"], knees["stage1"])),
        ("stage2_knee_rms_db", knee_rms_db(*runs["stage2"], knees["stage2"])),
        ("stage1_single_tone_knee_mv", 1000 * single_tone["stage1"]["vsat"] / noise_figures["stage1_gain"]),
        ("stage2_single_tone_knee_mv", 1000 * single_tone["stage2"]["vsat"] / noise_figures["stage2_gain"]),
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
