import os
from pathlib import Path

from sandbar import command, model
from sandbar.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]

MODEL = ROOT / "build/model/sb_model"
TONE = 100e3
MID_CODE = 8
SETTLE = 100e-6     # eight envelope time constants of the Q = 4 band-pass
WINDOW = 50e-6      # five tone periods
THD_SETTLE = 150e-6
THD_WINDOW = 100e-6
OUTPUT_SWING = 0.25  # 0.5 Vppd at the output
LOCK_SETTLE = 15e-6  # three times the loop's settling from its preset
LOCK_WINDOW = 5e-6
SHARED = ROOT / "build/model/shared"  # figures that mismatch does not move, kept for the corner's other samples

# BENCH CONDITIONS
# The source resistance and input common mode of the whole-circuit bench.
SOURCE_OHM = 5e3
INPUT_CM = 0.45
FCLK = 8e6
COMP_LEVELS = ("10", "15", "20", "30", "35")  # vctrl levels of the comp bench's delays, in cV

# The trim is measured at 27 C and 1.2 V with the corner's process and the sample's mismatch.
TRIM_SETTINGS = [".temp 27", ".param vdd=1.2"]


def fail(message):
    raise MeasureError(message)


CORNER = command.Corner()
FOLDER, HEADER, NETLIST = CORNER.folder, CORNER.header, CORNER.netlist
if not MODEL.is_file():
    fail(f"{MODEL} is not built (make model)")
CINT_W, CINT_L = model.integrator_geometry(command.netlist_text(NETLIST, ROOT))


def at_trim_conditions():
    """True when the corner itself is the trim's 27 C and 1.2 V."""
    return abs(CORNER.vdd - 1.2) < 1e-9 and abs(float(os.environ.get("SIGNOFF_TEMP", "nan")) - 27) < 1e-9


def run_deck(name, source, settings, overrides=None, append=""):
    try:
        return model.run_deck(FOLDER, name, ROOT / source, ROOT, HEADER, NETLIST, settings, overrides, append)
    except MeasureError as error:
        fail(error)


def run_shared(jobs, settings):
    """Block decks whose figures mismatch does not move, each run once for every sample of the
    corner, as {name: output} for jobs of (name, source, overrides).

    Samples of a corner start together, so each takes the jobs in its own turn, runs those that no
    other sample is running, and then waits for the rest."""
    turn = int(os.environ.get("SIGNOFF_SEED", "0") or 0) % len(jobs)
    order = jobs[turn:] + jobs[:turn]
    outputs = {}
    try:
        for wait in (False, True):
            for name, source, overrides in order:
                if name not in outputs:
                    output = model.run_shared_deck(FOLDER, name, ROOT / source, ROOT, HEADER, NETLIST, SHARED,
                                                   settings, overrides, wait=wait)
                    if output is not None:
                        outputs[name] = output
    except MeasureError as error:
        fail(error)
    return outputs


def corner_figures(label, settings, comparator=None):
    """The figures that mismatch does not move, once a corner: the levels and grounds at lock, and,
    unless given, the comparator and the latch's blanking."""
    jobs = [(f"{label}_track", "benches/track.sp", None)]
    if comparator is None:
        jobs += [(f"{label}_comp", "benches/comp.sp", None), (f"{label}_latch", "benches/latch.sp", None)]
    outputs = run_shared(jobs, settings)
    try:
        track = model.figures(outputs[f"{label}_track"],
                              ["level_hi_v", "level_lo_v", "vg_a_v", "vg_b_v", "duty_estimate"])
        if comparator is not None:
            return track, *comparator
        comp_names = ["ramp_slope_mv_ns"] + [f"delay_at_0p{level}_ns" for level in COMP_LEVELS]
        comp = model.figures(outputs[f"{label}_comp"], comp_names)
        latch = model.figures(outputs[f"{label}_latch"], ["latch_min_high_ns"])
    except MeasureError as error:
        fail(f"{label}: {error}")
    return track, comp, latch


def block_parameters(label, settings, comparator=None):
    """The model's parameters at one set of conditions, from the block benches, and the comparator's
    and latch's figures, which a second set of conditions can take as they are because they place
    vctrl and the shortest phi, never the locked duty cycle.

    The master's pair, its integrator and p2's timing come from the extracted master itself, and
    the model locks where its own charge balance puts it."""
    track, comp, latch = corner_figures(label, settings, comparator)
    try:
        # PER SAMPLE
        cref_text = run_deck(f"{label}_cref", "benches/model/cref_bits.sp", settings)
        crefs = model.named_values(cref_text, "model_cref")
        opamp = model.figures(run_deck(f"{label}_opamp", "benches/opamp.sp", settings),
                              ["opamp_dc_gain_db", "opamp_gbw_mhz", "opamp_offset_mv", "opamp_out_cm_v",
                               "opamp_error_pos_uv", "opamp_error_neg_uv"])
        far = opamp["opamp_out_cm_v"]
        units_text = run_deck(f"{label}_units", "benches/model/units.sp", settings,
                              {"vg_a": track["vg_a_v"], "vg_b": track["vg_b_v"], "far": far,
                               "cint_w": CINT_W * 1e-6, "cint_l": CINT_L * 1e-6})
        units = model.named_values(units_text, "model_param")
        branches = model.branch_conductances(units_text, far, track["vg_a_v"], track["vg_b_v"])
        curves = model.branch_curvature(units_text, far)
        pair = model.named_values(run_deck(f"{label}_master_branch", "benches/model/master_branch.sp", settings,
                                           {"cint": units["c_int"]}), "model_master")

        # ONCE A CORNER
        timing = model.named_values(run_shared([(f"{label}_master_timing", "benches/model/master_timing.sp",
                                                  {"duty": track["duty_estimate"]})], settings)[f"{label}_master_timing"],
                                    "model_master")
    except MeasureError as error:
        fail(f"{label}: {error}")

    period = 1 / FCLK
    slope = comp["ramp_slope_mv_ns"] * 1e6
    delays = [(float(level) / 100, comp[f"delay_at_0p{level}_ns"] * 1e-9) for level in COMP_LEVELS]
    # vctrl at lock, where the delay is read: the ramp runs for D T less the delay itself
    delay = 0.0
    for _ in range(4):
        delay = model.interpolate(delays, slope * (track["duty_estimate"] * period - delay))
    square, cube = model.transfer_curve(opamp["opamp_error_pos_uv"], opamp["opamp_error_neg_uv"])
    values = {
        "fclk": FCLK,
        **{name: value for name, value in branches.items() if name.startswith("g_")},
        "t_edge": branches["edge_share"] * period,
        **curves,
        "far_level": far,
        "c_a_p": units["c_a_p"],
        "c_a_n": units["c_a_n"],
        "c_b_p": units["c_b_p"],
        "c_b_n": units["c_b_n"],
        "r_lead": units["r_lead"],
        "r_source": SOURCE_OHM,
        "in_cm": INPUT_CM,
        "a0": 10 ** (opamp["opamp_dc_gain_db"] / 20),
        "gbw": opamp["opamp_gbw_mhz"] * 1e6,
        "curve2": square,
        "curve3": cube,
        "offset": opamp["opamp_offset_mv"] * 1e-3,
        "out_cm": far,
        "g_master": pair["g_master"],
        "gbw_master": pair["gbw_master"],
        # the model's op-amp holds its input at offset less the held input, so the held error's sign turns
        "offset_master": -pair["offset_master"],
        "level_hi": track["level_hi_v"],
        "level_lo": track["level_lo_v"],
        "c_int": units["c_int"],
        "t_ref": timing["t_ref"],
        "p2_hold": timing["p2_hold"],
        "p2_delay": timing["p2_delay"],
        "master_cm": timing["master_cm"],
        "ramp_slope": slope,
        "comp_delay": delay,
        "blanking": latch["latch_min_high_ns"] * 1e-9,
    }
    for k in range(16):
        if str(k) not in crefs:
            fail(f"{label}: no reference capacitance at code {k}")
        values[f"cref_{k}"] = crefs[str(k)]
    path = FOLDER / f"{label}_model.params"
    try:
        model.write_parameters(path, values)
    except MeasureError as error:
        fail(f"{label}: {error}")
    return path, (comp, latch)


def run_model(label, parameters, code, frequency, amplitude, settle=SETTLE, window=WINDOW):
    try:
        return model.run_model(MODEL, FOLDER, label, parameters, code, frequency, amplitude, settle, window)
    except MeasureError as error:
        fail(f"{label}: {error}")


def response(label, parameters, code, frequency, amplitude=0.05):
    try:
        return model.tone_response(MODEL, FOLDER, label, parameters, code, frequency, amplitude, SETTLE, WINDOW)
    except MeasureError as error:
        fail(f"{label}: {error}")


def centre(label, parameters, code, start):
    count = [0]

    def phase_at(frequency):
        count[0] += 1
        return response(f"{label}_{count[0]}", parameters, code, frequency)[1]

    try:
        f0 = model.centre_frequency(phase_at, start)
        return f0, model.quality(phase_at, f0)
    except MeasureError as error:
        fail(f"{label}: {error}")


