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
BALANCE = {}  # the model's own lock and the extracted master's balance, by label
SHARED = ROOT / "build/model/shared"  # track and comp outputs, kept for the corner's other samples

# BENCH CONDITIONS
# The source and common modes of the whole-circuit bench. The master's common-mode reference, the
# reference transfer's time constant and the latch's blanking place vctrl, the kick and the
# shortest phi, never the locked duty cycle, so they are the design's values.
SOURCE_OHM = 5e3
INPUT_CM = 0.45
FAR_LEVEL = 0.45
MASTER_CM = 0.22
REFERENCE_TAU = 9e-9
BLANKING = 10e-9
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


def run_shared(name, source, settings):
    """A block deck whose figures mismatch does not move, run once for every sample of the corner."""
    try:
        return model.run_shared_deck(FOLDER, name, ROOT / source, ROOT, HEADER, NETLIST, SHARED, settings)
    except MeasureError as error:
        fail(error)


# Each reference code's capacitance, from the loop that the cref bench already runs.
CREF_CODES = "setplot const\nforeach k " + " ".join(str(k) for k in range(16)) + """
  let one = cref[$k]
  echo "model_cref $k $&one"
end"""


def block_parameters(label, settings, comparator=None, drawn_master=False):
    """The model's parameters at one set of conditions, from the block benches, and the
    comparator's figures, which a second set of conditions can take as they are.

    With drawn_master, the master's branch conductance is scaled so that the model's loop locks
    where the extracted master balances at mid code: the track bench takes that conductance from
    schematic copies of the unit, which carry none of the drawn master's parasitics."""
    try:
        # Track and comp run once a corner without mismatch. Mismatch moves neither the levels nor the
        # comparator's figures, and with the drawn master the balance below sets the master's branch.
        track = model.figures(run_shared(f"{label}_track", "benches/track.sp", settings),
                              ["master_us", "level_hi_v", "level_lo_v", "vg_a_v", "vg_b_v", "duty_estimate"])
        cref_text = run_deck(f"{label}_cref", "benches/cref.sp", settings, append=CREF_CODES)
        crefs = model.named_values(cref_text, "model_cref")
        opamp = model.figures(run_deck(f"{label}_opamp", "benches/opamp.sp", settings),
                              ["opamp_dc_gain_db", "opamp_gbw_mhz", "opamp_offset_mv", "opamp_out_cm_v",
                               "opamp_error_pos_uv", "opamp_error_neg_uv"])
        comp_names = ["ramp_slope_mv_ns"] + [f"delay_at_0p{level}_ns" for level in COMP_LEVELS]
        comp = comparator or model.figures(run_shared(f"{label}_comp", "benches/comp.sp", settings), comp_names)
        units_text = run_deck(f"{label}_units", "benches/model/units.sp", settings,
                              {"vg_a": track["vg_a_v"], "vg_b": track["vg_b_v"], "far": FAR_LEVEL,
                               "cint_w": CINT_W * 1e-6, "cint_l": CINT_L * 1e-6})
        units = model.named_values(units_text, "model_param")
        branches = model.branch_conductances(units_text, FAR_LEVEL, track["vg_a_v"], track["vg_b_v"])
    except MeasureError as error:
        fail(f"{label}: {error}")

    period = 1 / FCLK
    slope = comp["ramp_slope_mv_ns"] * 1e6
    delays = [(float(level) / 100, comp[f"delay_at_0p{level}_ns"] * 1e-9) for level in COMP_LEVELS]
    # vctrl at lock, where the delay is read: the ramp runs for D T less about the delay itself
    lock_level = slope * (track["duty_estimate"] * period - 4.5e-9)
    square, cube = model.transfer_curve(opamp["opamp_error_pos_uv"], opamp["opamp_error_neg_uv"])
    values = {
        "fclk": FCLK,
        **{name: value for name, value in branches.items() if name.startswith("g_")},
        "t_edge": branches["edge_share"] * period,
        "lin_unit": units["lin_unit"],
        "lin_four": units["lin_four"],
        "far_level": FAR_LEVEL,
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
        "out_cm": opamp["opamp_out_cm_v"],
        "g_master": track["master_us"] * 1e-6,
        "level_hi": track["level_hi_v"],
        "level_lo": track["level_lo_v"],
        "c_int": units["c_int"],
        "t_ref": REFERENCE_TAU,
        "master_cm": MASTER_CM,
        "ramp_slope": slope,
        "comp_delay": model.interpolate(delays, lock_level),
        "blanking": BLANKING,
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
    if drawn_master:
        _, estimate = run_model(f"{label}_lock", path, MID_CODE, TONE, 0.0, LOCK_SETTLE, LOCK_WINDOW)
        text = run_deck(f"{label}_balance", "benches/model/balance.sp", settings, {"code": MID_CODE, "estimate": estimate})
        try:
            balance = model.number(model.tagged(text, "model_balance", 1)[-1][0], "balance")
            values["g_master"] *= estimate / balance
            model.write_parameters(path, values)
        except MeasureError as error:
            fail(f"{label}: {error}")
        BALANCE[label] = (estimate, balance)
    return path, comp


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


