#!/usr/bin/env python3
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dewal import model_fit  # noqa: E402
from dewal.core_split import SplitError, split_core  # noqa: E402
from dewal.band import magnitude_db, value_at  # noqa: E402
from dewal.errors import InputError  # noqa: E402
from dewal.touchstone import read_two_port  # noqa: E402
from dewal.simulate import (  # noqa: E402
    SimulationError,
    check_run_length,
    kit_paths,
    read_wrdata,
    run_ngspice,
    tone_deck,
    tone_sources,
    two_tone_sources,
    window_ratio,
    write_csv,
    write_spiceinit,
)
from dewal.tone import (  # noqa: E402
    emf_amplitude,
    fit_single_tone,
    fundamental,
    load_power_dbm,
    two_tone_iip3_dbm,
)

# SETTINGS
FREQUENCY = 4e9
SWEEP = "lin 20 3.1e9 5e9"  # 0.1 GHz steps, so 3.1, 4 and 5 GHz are samples
COMPARED_GHZ = (3.1, 4.0, 5.0)
TONE_LEVELS_DBM = (-29.0, -24.0, -19.0)
TONE_WINDOW_START_S = 1e-9
TONE_WINDOW_PERIODS = 8
TONE_MAX_STEP_S = 10e-12
TWO_TONE_DBM = -25.0
TWO_TONE_PLOT_DBM = (-35.0, -30.0, -25.0)
TWO_TONE_F1, TWO_TONE_F2 = 3.995e9, 4.005e9
TWO_TONE_SETTLE_S = 20e-9
TWO_TONE_WINDOW_S = 200e-9  # whole periods of both tones and both IM3 products
MODEL_TONE_DBM = (-29.0, -24.0, -19.0, -15.0, -12.0, -10.0)
MODEL_OSDI = ROOT / "build" / "dewal_lna.osdi"
LOAD_RESISTANCE = 50.0
MODEL_INSTANCE = f"N1 RFIN RFOUT LOWG 0 {model_fit.MODEL_NAME}"


class BenchError(RuntimeError):
    pass


# SPLIT MACRO
def split_macro():
    """The macro around the split core, without its pads, and the pad lines themselves."""
    lines = (ROOT / "ip" / "dewal.spice").read_text().splitlines()
    out, pads, heads, cores = [], [], 0, 0
    for line in lines:
        tokens = line.split()
        if tokens[:2] == [".subckt", "dewal"]:
            line = " ".join(tokens[:2]).replace("dewal", "dewal_split") + " " + " ".join(tokens[2:]) + " D2S D2B"
            heads += 1
        elif tokens and tokens[-1] == "dewal_core" and tokens[0].lower().startswith("x"):
            line = " ".join(tokens[:-1]) + " D2S D2B dewal_core_split"
            cores += 1
        elif tokens and tokens[0].lower().startswith("xcpad"):
            # The model's decks have no VSS net, so the pads go to ground
            if tokens[2] != "VSS":
                raise BenchError(f"ip/dewal.spice: pad {tokens[0]} is not returned to VSS")
            pads.append(" ".join([*tokens[:2], "0", *line.split(";")[0].split()[3:]]))
            continue
        elif tokens[:1] == [".ends"]:
            line = ".ends dewal_split"
        out.append(line)
    if heads != 1 or cores != 1 or len(pads) != 2:
        raise BenchError("ip/dewal.spice: expected one macro, one core instance and two pads")
    return out, pads


# DECKS
def includes(env, split=False):
    lines = [
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT / 'ip' / 'ind_q10.spice'}",
        f".include {ROOT / 'ip' / 'dewal.spice'}",
    ]
    if split:
        lines.append(".include split.spice")
    return lines


# The model is of the 3.1 to 5 GHz band, so BAND stays low.
RANGE_PIN = [
    "Vdd VDD 0 {vdd}",
    "Vlowg lowg_drive 0 {lowg_on*vdd}",
    "Rlowg lowg_drive LOWG 1k",
    ".param band_on=0",
    "Vband band_drive 0 {band_on*vdd}",
    "Rband band_drive BAND 1k",
]


def both_ranges(analysis, write):
    return [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *analysis, *write("hi"),
        "alterparam lowg_on=1",
        "reset",
        *analysis, *write("lo"),
        ".endc",
        ".end",
    ]


def touchstone(name):
    return lambda label: ["let Rbase = 50", f"wrs2p {name}_{label}.s2p"]


def reference_deck(env, m4):
    return [
        "* Dewal model bench: the whole macro on the extracted core, with pads",
        *includes(env),
        ".param lowg_on=0",
        *RANGE_PIN,
        "Xdut RFIN RFOUT VDD 0 0 LOWG 0 BAND dewal",
        "V1 RFIN 0 dc 0 ac 1 portnum 1 z0 50",
        "V2 RFOUT 0 dc 0 ac 1 portnum 2 z0 50",
        ".control",
        "op",
        "let s3 = v(xdut.xcore.xbuffer_s3)",
        f"let vdsat4 = @n.xdut.xcore.{m4}.nsg13_lv_nmos[vdss]",
        "let cpad = @c.xdut.xcpad_out.c1[capacitance]",
        "echo op_s3 $&s3",
        "echo op_vdsat4 $&vdsat4",
        "echo op_cpad $&cpad",
        ".endc",
        *both_ranges([f"sp {SWEEP}"], touchstone("reference")),
    ]


def buffer_deck(env):
    # d2b takes port 1, and d2s keeps the input stage on its own load
    return [
        "* Dewal model bench: the buffer alone, d2 to RFOUT, extracted core",
        *includes(env, split=True),
        ".param lowg_on=0",
        *RANGE_PIN,
        "Xdut RFIN RFOUT VDD 0 0 LOWG 0 BAND D2S D2B dewal_split",
        "Rsource RFIN 0 50",
        "V1 D2B 0 dc 0 ac 1 portnum 1 z0 50",
        "V2 RFOUT 0 dc 0 ac 1 portnum 2 z0 50",
        ".control",
        f"sp {SWEEP}",
        "let Rbase = 50",
        "wrs2p buffer.s2p",
        ".endc",
        ".end",
    ]


def stage_deck(env, load_lines):
    # The buffer's input is shorted at d2b, so it keeps its bias but adds nothing at
    # d2s. Port 2 and the stand-in load reach d2s through DC blocks.
    return [
        "* Dewal model bench: the input stage, RFIN to d2, loaded by the buffer's input admittance",
        *includes(env, split=True),
        ".param lowg_on=0",
        *RANGE_PIN,
        "Xdut RFIN RFOUT VDD 0 0 LOWG 0 BAND D2S D2B dewal_split",
        "Vshort D2B 0 0",
        "Rload RFOUT 0 50",
        *load_lines,
        "V1 RFIN 0 dc 0 ac 1 portnum 1 z0 50",
        "Cblock_port D2S port2 1",
        "V2 port2 0 dc 0 ac 1 portnum 2 z0 50",
        *both_ranges([f"sp {SWEEP}"], touchstone("stage")),
    ]


def stage_noise_deck(env, load_lines):
    # Rsource at 290 K at every corner and the load noiseless, as in the noise bench
    noise = [
        "op",
        "let source_dtemp = 16.85 - @rsource[temp]",
        "alter rsource dtemp = $&source_dtemp",
        f"noise v(D2S) vsource {SWEEP}",
        "setplot previous",
    ]
    return [
        "* Dewal model bench: input-stage noise at d2, extracted core",
        *includes(env, split=True),
        ".param lowg_on=0",
        *RANGE_PIN,
        "Vsource source 0 dc 0 ac 1",
        "Rsource source RFIN 50",
        "Xdut RFIN RFOUT VDD 0 0 LOWG 0 BAND D2S D2B dewal_split",
        "Vshort D2B 0 0",
        "Rload RFOUT 0 50 noisy=0",
        *load_lines,
        *both_ranges(noise, lambda label: [f"wrdata noise_{label}.txt inoise_spectrum"]),
    ]


def model_lines(env, pads):
    return [
        f".include {env['header']}",
        ".include model_card.spice",
        *pads,
    ]


def model_sp_deck(env, pads):
    return [
        "* Dewal model alone, with the macro's pads, in 50 ohm",
        *model_lines(env, pads),
        ".param lowg_on=0",
        *RANGE_PIN,
        MODEL_INSTANCE,
        "V1 RFIN 0 dc 0 ac 1 portnum 1 z0 50",
        "V2 RFOUT 0 dc 0 ac 1 portnum 2 z0 50",
        *both_ranges([f"sp {SWEEP}"], touchstone("model")),
    ]


def model_tone_deck(env, pads, sources, stop_s):
    return [
        "* Dewal model alone, low range, tones from 50 ohm",
        *model_lines(env, pads),
        ".param lowg_on=1",
        *RANGE_PIN,
        *sources,
        "Rsource source RFIN 50",
        MODEL_INSTANCE,
        f"Rload RFOUT 0 {LOAD_RESISTANCE:g}",
        ".save v(source) v(RFIN) v(RFOUT)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {stop_s:.6g} 0 5p",
        "wrdata tone.dat v(source) v(RFIN) v(RFOUT)",
        ".endc",
        ".end",
    ]


# RUNS
SECONDS = {}


def simulate(folder, name, lines, deck=None):
    deck = deck or f"{name}.sp"
    (folder / deck).write_text("\n".join(lines) + "\n")
    started = time.monotonic()
    log = run_ngspice(folder, deck)
    SECONDS[name] = time.monotonic() - started
    return log


def echoed(log, name):
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == name:
            try:
                return float(fields[1])
            except ValueError:
                break
    raise BenchError(f"the operating point printed no {name}")


def m4_instance(netlist):
    # One finger of the follower's sink: gate on vbn, a drain or source on s3
    for line in Path(netlist).read_text().splitlines():
        tokens = line.split()
        if len(tokens) > 5 and tokens[5] == "sg13_lv_nmos" and tokens[2] == "vbn" \
                and "xbuffer_s3" in (tokens[1], tokens[3]):
            return tokens[0].lower()
    raise BenchError(f"{netlist}: no sink finger of the follower found")


def tone_levels(folder, env):
    signals = ("v(source)", "v(rfin)", "v(rfout)", "v(xdut.xcore.xbuffer_s3)")
    stop_s = TONE_WINDOW_START_S + TONE_WINDOW_PERIODS / FREQUENCY
    levels = []
    for power in TONE_LEVELS_DBM:
        level_folder = folder / f"tone_{power:+.0f}"
        level_folder.mkdir(exist_ok=True)
        write_spiceinit(level_folder, env["osdi"])
        title = f"Dewal low range, 4 GHz at {power:+g} dBm from the operating point, extracted core"
        deck = tone_deck(title, includes(env), power, FREQUENCY, stop_s, TONE_MAX_STEP_S, signals)
        simulate(level_folder, f"tone {power:+g} dBm", deck.splitlines(), "level.sp")
        record = read_wrdata(level_folder / "level.dat", ("time",) + signals)
        check_run_length(record, stop_s, level_folder)
        window = dict(frequency=FREQUENCY, start=TONE_WINDOW_START_S, periods=TONE_WINDOW_PERIODS,
                      where=level_folder)
        levels.append({
            "power_dbm": power,
            "out": window_ratio(record, "v(rfout)", "v(source)", **window),
            "in": window_ratio(record, "v(rfin)", "v(source)", **window),
            "swing": abs(fundamental(record["time"], record["v(xdut.xcore.xbuffer_s3)"], FREQUENCY,
                                     start=TONE_WINDOW_START_S, periods=TONE_WINDOW_PERIODS)),
        })
    return levels


def model_tone_run(folder, env, pads, name, label, sources, stop_s):
    """One transient of the model alone in its own folder, with its record checked for length."""
    run = folder / name
    run.mkdir(exist_ok=True)
    write_spiceinit(run, env["osdi"] + [MODEL_OSDI])
    (run / "model_card.spice").write_text((folder / "model_card.spice").read_text())
    simulate(run, label, model_tone_deck(env, pads, sources, stop_s), "tone.sp")
    record = read_wrdata(run / "tone.dat", ("time", "v(source)", "v(rfin)", "v(rfout)"))
    check_run_length(record, stop_s, run)
    return record, run


def two_tone(folder, env, pads, power):
    stop_s = TWO_TONE_SETTLE_S + TWO_TONE_WINDOW_S
    sources = two_tone_sources(power, (TWO_TONE_F1, TWO_TONE_F2))
    record, run = model_tone_run(folder, env, pads, f"two_tone_{power:+.0f}", f"two tones {power:+g} dBm",
                                 sources, stop_s)

    def output_dbm(frequency):
        periods = round(TWO_TONE_WINDOW_S * frequency)
        amplitude = fundamental(record["time"], record["v(rfout)"], frequency,
                                start=TWO_TONE_SETTLE_S, periods=periods)
        if amplitude == 0:
            raise BenchError(f"{run}: no output at {frequency / 1e9:.3f} GHz")
        return load_power_dbm(amplitude, LOAD_RESISTANCE)

    fundamental_dbm = min(output_dbm(TWO_TONE_F1), output_dbm(TWO_TONE_F2))
    im3_dbm = max(output_dbm(2 * TWO_TONE_F1 - TWO_TONE_F2), output_dbm(2 * TWO_TONE_F2 - TWO_TONE_F1))
    return {"power_dbm": power, "fundamental_dbm": fundamental_dbm, "im3_dbm": im3_dbm,
            "iip3_dbm": two_tone_iip3_dbm(power, fundamental_dbm, im3_dbm)}


def model_tone(folder, env, pads, power):
    stop_s = TONE_WINDOW_START_S + TONE_WINDOW_PERIODS / FREQUENCY
    sources = tone_sources(power, FREQUENCY)
    record, run = model_tone_run(folder, env, pads, f"model_tone_{power:+.0f}", f"model tone {power:+g} dBm",
                                 sources, stop_s)
    ratio = window_ratio(record, "v(rfout)", "v(source)", FREQUENCY, TONE_WINDOW_START_S,
                         TONE_WINDOW_PERIODS, run)
    return {"power_dbm": power, "gain_db": 20 * math.log10(2 * abs(ratio)),
            "phase_deg": math.degrees(np.angle(ratio))}


def s21_db(path):
    network = read_two_port(path, COMPARED_GHZ[0] * 1e9, COMPARED_GHZ[-1] * 1e9)
    frequency = network.f
    gain_db = magnitude_db(network.s[:, 1, 0])
    return {ghz: float(value_at(frequency, gain_db, ghz * 1e9)) for ghz in COMPARED_GHZ}


# BENCH
def environment():
    names = {"dir": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST",
             "corner": "SIGNOFF_CORNER"}
    env = {}
    for key, variable in names.items():
        value = os.environ.get(variable)
        if not value:
            raise BenchError(f"{variable} is not set (the bench runs under signoff)")
        env[key] = value
    for key in ("header", "netlist"):
        if not Path(env[key]).is_file():
            raise BenchError(f"{env[key]} does not exist")
    if not MODEL_OSDI.is_file():
        raise BenchError(f"{MODEL_OSDI} is missing (make model)")
    env["osdi"], _ = kit_paths()
    return env


def main():
    started = time.monotonic()
    env = environment()
    folder = Path(env["dir"])
    write_spiceinit(folder, env["osdi"])
    split, pads = split_macro()
    (folder / "split.spice").write_text("\n".join(split_core(env["netlist"]) + split) + "\n")

    # TRANSISTORS
    log = simulate(folder, "reference", reference_deck(env, m4_instance(env["netlist"])))
    s3_v, vdsat4_v, pad_f = (echoed(log, name) for name in ("op_s3", "op_vdsat4", "op_cpad"))

    simulate(folder, "buffer", buffer_deck(env))
    buffer = model_fit.fit_buffer(folder / "buffer.s2p", pad_f)
    load_lines = model_fit.shunt_lines("bin", "D2S", buffer.input_admittance, FREQUENCY)
    simulate(folder, "stage", stage_deck(env, load_lines))
    simulate(folder, "stage_noise", stage_noise_deck(env, load_lines))

    levels = tone_levels(folder, env)
    write_csv(folder / "tone_levels.csv", ("power_dbm", "gain_db", "phase_deg"),
              [{"power_dbm": level["power_dbm"], "gain_db": 20 * math.log10(2 * abs(level["out"])),
                "phase_deg": math.degrees(np.angle(level["out"]))} for level in levels])
    power = np.array([level["power_dbm"] for level in levels])
    try:
        tone = fit_single_tone(power, np.array([level["out"] for level in levels]) * emf_amplitude(power))
    except ValueError as error:
        raise BenchError(f"single-tone fit: {error}") from error
    transistor_s3 = levels[-1]["swing"]

    # FIT
    stages = {label: model_fit.fit_stage(folder / f"stage_{label}.s2p", folder / f"noise_{label}.txt")
              for label in ("hi", "lo")}
    terms = model_fit.fit_model(buffer, stages["hi"], stages["lo"], tone.linear, tone.cubic, levels[0]["in"])
    model_fit.write_model_card(folder / "model_card.spice", terms)

    # MODEL
    write_spiceinit(folder, env["osdi"] + [MODEL_OSDI])
    simulate(folder, "model", model_sp_deck(env, pads))
    tones = [two_tone(folder, env, pads, level) for level in TWO_TONE_PLOT_DBM]
    write_csv(folder / "model_two_tone.csv", ("power_dbm", "fundamental_dbm", "im3_dbm"), tones)
    model_levels = [model_tone(folder, env, pads, level) for level in MODEL_TONE_DBM]
    write_csv(folder / "model_tone.csv", ("power_dbm", "gain_db", "phase_deg"), model_levels)

    # REPORT
    print(f"model bench at {env['corner']}: extracted core, {time.monotonic() - started:.0f} s")
    print("ngspice seconds: " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in SECONDS.items()))
    print(model_fit.format_terms(terms))
    print(f"transistors, low range: {20 * math.log10(2 * abs(tone.linear)):.3f} dB at 4 GHz, IIP3 "
          f"{tone.iip3_dbm:.2f} dBm from {len(levels)} levels ({TONE_LEVELS_DBM[0]:+g} to "
          f"{TONE_LEVELS_DBM[-1]:+g} dBm, window {TONE_WINDOW_START_S * 1e9:g} to "
          f"{(TONE_WINDOW_START_S + TONE_WINDOW_PERIODS / FREQUENCY) * 1e9:g} ns), residual {tone.residual:.1e}")
    headroom = s3_v - vdsat4_v
    print(f"follower source swing {transistor_s3 * 1e3:.1f} mV at {TONE_LEVELS_DBM[-1]:+g} dBm against "
          f"{headroom * 1e3:.1f} mV of sink headroom (V(s3) {s3_v:.3f} V, Vdsat {vdsat4_v:.3f} V)")
    # Two tones at -25 dBm each peak at the amplitude of one tone at -19 dBm, so a sink that
    # leaves saturation at the fit's top level does so in the specification's test too, and g3
    # keeps its clipping. The line says so, and the figure stands.
    if transistor_s3 >= headroom:
        print(f"follower: the sink leaves saturation at {TONE_LEVELS_DBM[-1]:+g} dBm, so g3 includes its clipping")

    errors = {}
    for label in ("hi", "lo"):
        macro, model = s21_db(folder / f"reference_{label}.s2p"), s21_db(folder / f"model_{label}.s2p")
        text = ", ".join(f"{ghz:g} GHz {macro[ghz]:.2f}/{model[ghz]:.2f}" for ghz in COMPARED_GHZ)
        print(f"S21 {label} (transistors/model): {text} dB")
        errors[label] = abs(model[4.0] - macro[4.0])
    for entry in tones:
        print(f"model two tones at {entry['power_dbm']:+g} dBm each: tone {entry['fundamental_dbm']:.2f} dBm, "
              f"IM3 {entry['im3_dbm']:.2f} dBm, IIP3 {entry['iip3_dbm']:.2f} dBm")
    chosen = next(entry for entry in tones if entry["power_dbm"] == TWO_TONE_DBM)

    print(f"s21_err_hi_db = {errors['hi']:.6g}")
    print(f"s21_err_lo_db = {errors['lo']:.6g}")
    print(f"iip3_lo_dbm = {chosen['iip3_dbm']:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, SplitError, SimulationError, InputError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
