import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sandbar import command, netlist, stability  # noqa: E402
from sandbar.waveform import MeasureError  # noqa: E402

try:
    CORNER = command.Corner()
except MeasureError as error:
    sys.exit(f"stability: {error}")
FOLDER, HEADER, NETLIST, VDD = CORNER.folder, CORNER.header, CORNER.netlist, CORNER.vdd
SWEEP = "dec 40 1k 2g"
HOLD = 0.25  # virtual-ground level held at DC where an integrator has no DC feedback

# The master's integrator by net name: its output and input nets, the prefix of its inner nets in the flat
# netlist, the supply and bias nets its own devices reach, and its common-mode sense net.
MASTER_OPAMP = "xa"
MASTER_OUTPUTS = ["mo_p", "vctrl"]
MASTER_INPUTS = ["vgm_p", "vgm_n"]
MASTER_FIXED = ["vdd", "vss", "ibias", "vcm"]
MASTER_SENSE = ["xa_cms"]
PROBES = ["load_p", "load_n", "drive_p", "drive_n", "series_p", "series_n"]


def fail(message):
    sys.exit(f"stability: {message}")


# NETLIST TEXT
def netlist_text(path):
    try:
        return command.netlist_text(path, ROOT)
    except MeasureError as error:
        fail(str(error))


def subcircuit(text, name):
    match = re.search(rf"(?ims)^\s*\.subckt\s+{name}\s.*?^\s*\.ends\b[^\n]*", text)
    if not match:
        fail(f"no subcircuit {name} in the netlist")
    lines = command.logical_lines(match[0].lstrip())
    return lines[0].split()[2:], lines[1:-1]


def element_nodes(line):
    """Nodes of an element line: the words after its name and before its model, parameters left out."""
    words = [word for word in line.split() if "=" not in word]
    return words[1:-1] if not line.lstrip().startswith(("*", ".")) else []


def instance_nodes(line, cell):
    words = line.split()
    nodes = [word for word in words[1:] if "=" not in word]
    if not nodes or nodes[-1].lower() != cell:
        return None
    return nodes[:-1]


# PROBED COPY
def split_opamp(ports, body):
    """sb_opamp with its common-mode sense network on two new ports, sense_p and sense_n.

    The sense network sits on the output pins, so with only the pins moved its loop would stay closed inside
    the driving side and the common-mode probe would see only the weak path through the filter. It is found
    as the elements that join an output to an internal net which the other output also reaches.
    """
    outputs = {"outp": "sense_p", "outn": "sense_n"}
    touching = {pin: set() for pin in outputs}
    for line in body:
        nodes = element_nodes(line)
        for pin in outputs:
            if pin in nodes:
                touching[pin] |= {node for node in nodes if node not in ports and "=" not in node}
    shared = touching["outp"] & touching["outn"]
    lines, moved = [], 0
    for line in body:
        nodes = element_nodes(line)
        if set(nodes) & shared and set(nodes) & set(outputs):
            words = line.split()
            line = " ".join([words[0], *(outputs.get(node, node) for node in nodes), *words[len(nodes) + 1:]])
            moved += 1
        lines.append(line)
    if moved < 2:
        fail("cannot find the common-mode sense network of sb_opamp")
    return "\n".join([f".subckt sb_opamp_split {' '.join(ports)} sense_p sense_n", *lines, ".ends sb_opamp_split"]) + "\n"


def probed_copy(name, ports, body, instance, opamp_ports, hold):
    """The level under a new name with the op-amp's outputs moved to new nets and a probe on each leg.

    Internal nets the bench needs (the load side of each probe and, when held, the op-amp inputs) become
    extra ports. Returns the text and, for each extra net, its node name at the top level.
    """
    output_pins = [opamp_ports.index("outp"), opamp_ports.index("outn")]
    input_pins = [opamp_ports.index("inp"), opamp_ports.index("inn")]
    lines, loads, held, found = [], [], [], False
    for line in body:
        nodes = instance_nodes(line, "sb_opamp")
        if nodes is not None and len(nodes) != len(opamp_ports):
            fail(f"{name}: {line.split()[0]} has {len(nodes)} nodes, sb_opamp has {len(opamp_ports)}")
        if nodes is not None and hold:
            held += [nodes[pin] for pin in input_pins]
        if nodes is not None and line.split()[0].lower() == instance.lower():
            found = True
            loads = [nodes[pin] for pin in output_pins]
            for pin in output_pins:
                nodes[pin] = f"{nodes[pin]}_drive"
            line = " ".join([line.split()[0], *nodes, *loads, "sb_opamp_split"])
        lines.append(line)
    if not found:
        fail(f"{name} has no sb_opamp instance {instance}")
    load_p, load_n = loads
    lines += ["* LOOP PROBE",
              f"vprobe_p {load_p} {load_p}_drive dc 0 ac 0",
              f"vprobe_n {load_n} {load_n}_drive dc 0 ac 0",
              f"iprobe_p 0 {load_p} dc 0 ac 0",
              f"iprobe_n 0 {load_n} dc 0 ac 0"]
    extra = [net for net in dict.fromkeys(loads + held) if net not in ports]
    probed = f"{name}_probe_{instance.lower()}"
    text = "\n".join([f".subckt {probed} {' '.join(ports + extra)}", *lines, f".ends {probed}"]) + "\n"
    return probed, text, extra, (load_p, load_n)


def probed_master(ports, body):
    """sb_master with its integrator's loops broken at the output nets, found by net name.

    The drawn master is extracted flat, so the schematic's op-amp instance is flattened first with the
    same net names as the extraction gives, and both go through one path.
    """
    if any(line.split()[:1] and line.split()[0].lower() == MASTER_OPAMP for line in body):
        body = netlist.flatten(body, MASTER_OPAMP, opamp_ports, opamp_body)
    try:
        lines, _ = netlist.split_outputs(body, MASTER_OUTPUTS, MASTER_OPAMP, MASTER_FIXED, MASTER_SENSE)
    except MeasureError as error:
        fail(f"sb_master: {error}")
    nets = {node for line in lines for node in netlist.element_nodes(line)}
    missing = [net for net in MASTER_INPUTS if net not in nets]
    if missing:
        fail(f"sb_master has no net {', '.join(missing)}")
    load_p, load_n = MASTER_OUTPUTS
    lines += ["* LOOP PROBE",
              f"vprobe_p {load_p} {load_p}_drive dc 0 ac 0",
              f"vprobe_n {load_n} {load_n}_drive dc 0 ac 0",
              f"iprobe_p 0 {load_p} dc 0 ac 0",
              f"iprobe_n 0 {load_n} dc 0 ac 0"]
    extra = [net for net in [*MASTER_OUTPUTS, *MASTER_INPUTS] if net not in ports]
    probed = "sb_master_probe"
    text = "\n".join([f".subckt {probed} {' '.join(ports + extra)}", *lines, f".ends {probed}"]) + "\n"
    return probed, text, extra, (load_p, load_n)


# DECKS
def filter_fixture(cell, extra, phi_high):
    ports = " ".join(["inp inn outp outn phi phib vdd vcm_f ib_fa ib_fb vdd vss", *extra])
    return f"""xdut {ports} {cell}
vsp sp 0 0.45
vsn sn 0 0.45
rsp sp inp 5k
rsn sn inn 5k
cload_p outp vss 2p
cload_n outn vss 2p
rm_m ib_m vdd 10k
rm_c ib_comp vdd 10k
rm_r ib_ramp vdd 10k
.nodeset v(outp)=0.45 v(outn)=0.45
"""


def master_fixture(cell, extra, phi_high):
    ports = " ".join(["phi phib vdd vss vss vss vdd vcm_m ib_m vctrl vdd vss", *extra])
    high, low = (VDD, 0) if phi_high else (0, VDD)
    logic = dict(slow=low, phid=high, nd=low, a1=high, q1=high, q2=low, q1b=low, q2b=high, p1=high, p2=low)
    nodesets = " ".join(f"v(xdut.{net})={level}" for net, level in logic.items())
    return f"""xdut {ports} {cell}
cload_p mo_p vss 2p
cload_n vctrl vss 2p
rm_a ib_fa vdd 10k
rm_b ib_fb vdd 10k
rm_c ib_comp vdd 10k
rm_r ib_ramp vdd 10k

* START-UP HINTS
* At slow the operating point of the phi-low state does not converge without these.
.nodeset v(mo_p)=0.3 v(vctrl)=0.3 v(ibias)=0.55 v(xbias.mirror)=0.32 v(ib_m)=0.68
.nodeset v(xdut.xa_tail)=0.73 v(xdut.xa_o1p)=0.36 v(xdut.xa_o1n)=0.36 v(xdut.xa_cmfb)=0.33
.nodeset v(xdut.dump_m)=0.25 v(xdut.ca)=0.25 v(xdut.cb)=0.25
.nodeset {nodesets}
"""


def deck(title, library, probed_text, fixture, held, phi_high, probe_nodes):
    phi, phib = ("{vdd}", "0") if phi_high else ("0", "{vdd}")
    holds = "".join(f"lhold{k} {net} hold 1G\n" for k, net in enumerate(held))
    load_p, load_n = probe_nodes["load"]
    drive_p, drive_n = probe_nodes["drive"]
    vectors = f"v({load_p}) v({load_n}) v({drive_p}) v({drive_n}) i(v.xdut.vprobe_p) i(v.xdut.vprobe_n)"
    runs = []
    for mode, phase in (("dm", 180), ("cm", 0)):
        for kind, source, other in (("voltage", "v", "i"), ("current", "i", "v")):
            runs += [f"alter @{other}.xdut.{other}probe_p[acmag]=0", f"alter @{other}.xdut.{other}probe_n[acmag]=0",
                     f"alter @{source}.xdut.{source}probe_p[acmag]=1", f"alter @{source}.xdut.{source}probe_n[acmag]=1",
                     f"alter @{source}.xdut.{source}probe_n[acphase]={phase}",
                     f"ac {SWEEP}", f"wrdata {mode}_{kind}.dat {vectors}"]
    control = "\n".join(runs)
    return f"""* {title}
.include {HEADER}
.include {NETLIST}
{library}
{opamp_split}
{probed_text}
.options method=gear

* SUPPLY AND BIAS
vdd vdd 0 {{vdd}}
vss vss 0 0
vbias_supply bias_supply 0 {{vdd}}
ibias bias_supply ibias 10u
xbias ibias vdd por ib_fa ib_fb ib_m ib_comp ib_ramp vcm_f vcm_m vdd vss sb_bias

* PHASES
vphi phi 0 {phi}
vphib phib 0 {phib}

* LEVEL UNDER TEST
{fixture}
* DC HOLD
* These integrators have no DC feedback with phi static, so their inputs are tied to VG through 1 GH,
* which leaves the loop untouched above a few Hz.
vhold hold 0 {HOLD}
{holds}
.control
save {vectors}
op
print v({load_p}) v({load_n})
{control}
.endc
.end
"""


def ngspice(name, text):
    for old in (FOLDER / name).glob("*.dat"):
        old.unlink()
    try:
        return command.ngspice(FOLDER, name, text)
    except MeasureError as error:
        fail(str(error))


def check_outputs(name, text, vdd):
    """The operating point must leave both op-amp outputs inside the rails, or the AC runs mean nothing."""
    levels = [float(value) for value in re.findall(r"(?m)^v\([^)]*\)\s*=\s*(\S+)", text)[:2]]
    if len(levels) != 2:
        fail(f"{name}: no operating point of the op-amp outputs in the log")
    if not all(0.1 < level < vdd - 0.1 for level in levels):
        fail(f"{name}: op-amp outputs at {levels[0]:.3f} and {levels[1]:.3f} V, outside their range")


def top_node(net, ports, extra, top_ports):
    """Top-level node of a net of the probed copy: its port's node, or the hierarchical name."""
    if net in ports:
        return top_ports[ports.index(net)]
    if net in extra:
        return net
    return f"xdut.{net}"


def margins(name):
    """Differential and common-mode (margin, crossover) from the four runs of one deck."""
    results = {}
    for mode in ("dm", "cm"):
        frequency, voltage = stability.read_ac(FOLDER / name / f"{mode}_voltage.dat", PROBES)
        check, current = stability.read_ac(FOLDER / name / f"{mode}_current.dat", PROBES)
        if len(check) != len(frequency) or any(abs(check / frequency - 1) > 1e-9):
            raise MeasureError(f"{name}: the two runs have different frequencies")
        sign = -1 if mode == "dm" else 1
        combine = (lambda p, n: p + sign * n)
        gain = stability.loop_gain(frequency,
                                   combine(voltage["drive_p"], voltage["drive_n"]),
                                   combine(voltage["load_p"], voltage["load_n"]),
                                   combine(current["series_p"], current["series_n"]),
                                   2.0)
        results[mode] = stability.phase_margin(frequency, gain)
    return results


# RUNS
circuit = netlist_text(NETLIST)
opamp_ports, opamp_body = subcircuit(circuit, "sb_opamp")
opamp_split = split_opamp(opamp_ports, opamp_body)
filter_ports, filter_body = subcircuit((ROOT / "spice/sb_filter.spice").read_text(), "sb_filter")
master_ports, master_body = subcircuit(circuit, "sb_master")
levels = {
    "filter": dict(ports=filter_ports, body=filter_body, library=f".include {ROOT}/spice/sb_filter.spice",
                   fixture=filter_fixture, name="sb_filter", instances=["xa", "xb"],
                   top="inp inn outp outn phi phib vdd vcm_f ib_fa ib_fb vdd vss".split()),
    "master": dict(ports=master_ports, body=master_body, library="", fixture=master_fixture, name="sb_master",
                   instances=[MASTER_OPAMP], top="phi phib vdd vss vss vss vdd vcm_m ib_m vctrl vdd vss".split()),
}
if len(levels["filter"]["top"]) != len(filter_ports) or len(levels["master"]["top"]) != len(master_ports):
    fail("a level's port count differs from the one this bench connects")

figures, table = {}, []
try:
    for level, settings in levels.items():
        found = {"dm": [], "cm": []}
        for instance in settings["instances"]:
            for phi_high in (True, False):
                hold = level == "master" or not phi_high
                if level == "master":
                    cell, text, extra, loads = probed_master(settings["ports"], settings["body"])
                else:
                    cell, text, extra, loads = probed_copy(settings["name"], settings["ports"], settings["body"],
                                                           instance, opamp_ports, hold)
                held = [net for net in extra if net not in loads]
                nodes = {"load": [top_node(net, settings["ports"], extra, settings["top"]) for net in loads],
                         "drive": [f"xdut.{net}_drive" for net in loads]}
                name = f"{level}_{instance.lower()}_{'high' if phi_high else 'low'}"
                (FOLDER / name).mkdir(exist_ok=True)
                fixture = settings["fixture"](cell, extra, phi_high)
                text = ngspice(name, deck(f"{level} loop of {instance} broken at its outputs, phi "
                                   f"{'high' if phi_high else 'low'}", settings["library"], text, fixture, held,
                                   phi_high, nodes).replace("wrdata ", f"wrdata {name}/"))
                check_outputs(name, text, VDD)
                for mode, result in margins(name).items():
                    found[mode].append(result)
                    table.append(f"{name:18} {mode}  {result[0]:7.2f} deg  {result[1] / 1e6:8.3f} MHz")
        for mode, prefix in (("dm", level), ("cm", f"{level}_cm")):
            margin, crossover = stability.worst(found[mode])
            figures[f"{prefix}_pm_deg"] = margin
            figures[f"{prefix}_ugf_mhz"] = crossover / 1e6
except MeasureError as error:
    fail(str(error))

(FOLDER / "margins.txt").write_text("\n".join(table) + "\n")
for name, value in figures.items():
    print(f"{name} = {value:.2f}")
