import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sandbar import command, model, units  # noqa: E402
from sandbar.waveform import MeasureError  # noqa: E402

try:
    CORNER = command.Corner()
except MeasureError as error:
    sys.exit(f"noise: {error}")
FOLDER, HEADER, NETLIST, VDD = CORNER.folder, CORNER.header, CORNER.netlist, CORNER.vdd


def ngspice(name, text):
    try:
        return command.ngspice(FOLDER, name, text)
    except MeasureError as error:
        sys.exit(f"noise: {error}")


def units_for_noise(netlist, duty_cycle):
    try:
        return units.for_noise(command.netlist_text(netlist, ROOT), duty_cycle)
    except MeasureError as error:
        sys.exit(f"noise: {error}")


# DUTY CYCLE WHERE THE MASTER BALANCES
# The loop locks where the extracted master balances, so its balance deck at mid code gives D.
try:
    balance = model.run_deck(FOLDER, "balance", ROOT / "benches/balance.sp", ROOT, HEADER, NETLIST)
    duty_cycle = model.figures(balance, ["duty"])["duty"]
except MeasureError as error:
    sys.exit(f"noise: {error}")

# NOISE OF THE FILTER WITH EVERY UNIT AS R_u/D
# ngspice keeps the first definition of a subcircuit, so these cells replace the switched ones.
text = ngspice("noise", f"""* output noise, each switched unit as R_u/D behind a closed switch
.include {HEADER}
{units_for_noise(NETLIST, duty_cycle)}
.include {NETLIST}
.include {ROOT}/spice/sb_filter.spice
xbias ibias vdd por ib_fa ib_fb ib_m ib_comp ib_ramp vcm_f vcm_m vdd vss sb_bias
xfilter inp inn outp outn vdd vss vdd vcm_f ib_fa ib_fb vdd vss sb_filter
vdd vdd 0 {{vdd}}
vss vss 0 0
vbias_supply bias_supply 0 {{vdd}}
ibias bias_supply ibias 10u
vsp sp 0 dc 0.45 ac 1
vsn sn 0 dc 0.45
rsp sp inp 5k
rsn sn inn 5k
cload_p outp 0 2p
cload_n outn 0 2p
rm_m ib_m vdd 10k
rm_c ib_comp vdd 10k
rm_r ib_ramp vdd 10k
.control
noise v(outp,outn) vsp dec 40 10k 1meg
setplot noise2
let out_uvrms = onoise_total*1e6
print out_uvrms
.endc
.end
""")
values = re.findall(r"(?m)^out_uvrms\s*=\s*(\S+)", text)
if not values or not math.isfinite(float(values[-1])) or float(values[-1]) <= 0:
    sys.exit("noise: ngspice gave no output noise")
print(f"duty = {duty_cycle:.4f}")
print(f"out_uvrms = {float(values[-1]):.2f}")
