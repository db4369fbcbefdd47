#!/usr/bin/env python3
"""cobquad random jitter estimate from charge kicks, .noise at bias points and the loop model."""

import argparse
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cobquad import decks, iq_search, jitter, spur_bench, waveform  # noqa: E402
from cobquad.loop_model import LinearLoop, ModelError  # noqa: E402
from cobquad.loop_parameters import LoopParameters, gain_code_at, preset_levels  # noqa: E402

SPICE = Path(__file__).resolve().parent.parent / "spice"
REFERENCE_HZ = 125e6
REFERENCE_PERIOD = 1.0 / REFERENCE_HZ
DIVISION = 32
TARGET_HZ = DIVISION * REFERENCE_HZ
F_LOW, F_HIGH = 10e3, 40e6
GRID = np.geomspace(F_LOW, F_HIGH, 49)
NOTE = "estimate, schematic"

# tuning
TIME_STEP = 5e-12
SETTLED = 8e-9
RUN = 12e-9

# kicks: two kicked copies beside one unkicked, ten kicks each
# Fit rising and falling crossings, so kicks 1.5 ns apart keep eight settled crossings.
# At 100 steps a cycle rj moved by -1.3% at tt, -0.3% at ss and -7.8% at ff against
# 200 steps and kicks 2 ns apart; other spacings and steps moved it by up to 14%.
# Kicks before 5 ns land on the start-up's swing.
KICKS_A_COPY = 10
KICK_START = 5e-9
KICK_SPACING = 1.5e-9
KICK_SKIP = 0.5e-9
KICK_CHARGE = 10e-15
KICK_WIDTH = 5e-12
STEPS_A_CYCLE = 100

# .noise at bias points of the cycle
SNAPSHOTS = 16
PIN_HENRY = 1e6
LOW_SWEEP = "dec 1 1e4 1e8"
WIDE_SWEEP = "dec 3 1e4 1e11"
EDGE_HZ = 1e9
SIGN_HZ = 1e5
CAPACITANCE_HZ = 4e6

# detector, driven as the spur bench drives it
TAP_RESISTANCE = 200
SOURCE_DELAY = 2e-9
SOURCE_MIDPOINT = SOURCE_DELAY + 0.15e-9
SWEEP_DEGREES = [45.0 * k for k in range(8)]
GAIN_STEP = 10.0
GAIN_CODE = 2
HOLD_BEFORE = 100e-12

BIAS_PORTS = ("ib_vco_i", "ib_vco_q", "ib_phase_i", "ib_phase_q", "ib_tap_i", "ib_tap_q",
              "ib_div", "ib_sspd", "ib_pulser", "ib_fll", "ib_qed", "vswing",
              "vpre_low", "vpre_mid", "vpre_high")
RECEIVER = """* receiving diode of an unused bias output
.subckt receiver pin vss
XMd pin pin vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Cw pin vss 20f
.ends receiver"""

# device groups of the budget, after the tank's own devices; first match wins
GROUPS = [
    (r"\.xbias\.|\.xrx_", "bias"),
    (r"\.xvco\.", "oscillator"),
    (r"\.xphase_[iq]\.|\.xload_[iq]\.", "buffer"),
    (r"\.xtap_[iq]\.|\.xsspd\.", "detector"),
    (r"\.xref_buf\.|\.xpulser\.|_rsource", "reference"),
    (r"\.xlpf\.", "filter"),
    (r"_rtap_[pn]", "fixture"),
]
ORDER = ["oscillator", "bias", "varactor_bias", "filter", "reference", "detector", "buffer"]
SOURCES = ("reference_time", "vc_current", "r1_voltage", "r3_voltage", "vtune_voltage",
           "oscillator_phase")


def level(bit, vdd):
    return vdd if bit else 0.0


def spice_number(text):
    """A SPICE value with its scale suffix."""
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise decks.SimulationError(f"not a SPICE number: {text}")
    scale = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9}[match.group(2)]
    return float(match.group(1)) * scale


def subcircuit(cells, name):
    """Element lines of one subcircuit, continuations joined, and its ports."""
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", cells, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise decks.SimulationError(f"no {name} cell in the netlist")
    lines = []
    for line in match.group(0).lower().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines[0].split()[2:], [line.split() for line in lines[1:-1]]


def coil_inductance(cells):
    """Inductance between the coil's two ends, from its cell."""
    _, elements = subcircuit(cells, "coil")
    values = [spice_number(fields[3]) for fields in elements if fields[0].startswith("l")]
    if not values:
        raise decks.SimulationError("the coil cell holds no inductor")
    return sum(values)


class Tank:
    """The tank cell's transistors and resistors, as the budget sorts them.

    Transistors with a drain or source on the tank, and the varactors, are
    the oscillator's; the others are tails and mirrors, which the budget
    counts with the bias. Resistors on a varactor's gate are its gate bias.
    """

    def __init__(self, cells):
        self.ports, elements = subcircuit(cells, "vco_tank")
        self.transistors = {}
        gates = set()
        for fields in elements:
            if fields[0].startswith("x") and len(fields) > 5 and "fet" in fields[5]:
                drain, gate, source = fields[1:4]
                self.transistors[fields[0]] = (drain, source)
                if drain == source:
                    gates.add(gate)
        if not self.transistors:
            raise decks.SimulationError("the vco_tank cell holds no transistor")
        self.groups = {}
        for fields in elements:
            name = fields[0]
            if name in self.transistors:
                drain, source = self.transistors[name]
                on_tank = {drain, source} & {"p", "n"} or drain == source
                self.groups[name] = "oscillator" if on_tank else "bias"
            elif name.startswith(("x", "r")) and gates & set(fields[1:3]):
                self.groups[name] = "varactor_bias"
        self.gate_nets = sorted(gates)
        self.inner = sorted({net for pair in self.transistors.values() for net in pair}
                            - {"vdd", "vss", "p", "n", "cp", "cn", "vtune"} | {"ib"})

    def net(self, name, instance="xvco.xtank_i"):
        """Top-level name of a net of the I tank, or its fixed transfer to the sensed current."""
        fixed = {"p": 0.5, "n": -0.5, "cp": 0.0, "cn": 0.0, "vdd": 0.0, "vss": 0.0, "vtune": 0.0}
        if name in fixed:
            return fixed[name]
        if name == "ib":
            return "ib_vco_i"
        return f"{instance}.{name}"


def group_of(part, tank):
    match = re.search(r"\.xvco\.xtank_[iq]\.(\w+)\.", part)
    if match and match.group(1) in tank.groups:
        return tank.groups[match.group(1)]
    for pattern, group in GROUPS:
        if re.search(pattern, part):
            return group
    raise decks.SimulationError(f"noise part {part} belongs to no group of the budget")


def bias_block(prefix, used):
    nets = [used.get(port, f"{prefix}{port}") for port in BIAS_PORTS]
    lines = [f"X{prefix}bias vdd 0 {' '.join(nets)} bias"]
    for port, net in zip(BIAS_PORTS, nets):
        if port not in used and port.startswith("ib_"):
            lines.append(f"X{prefix}rx_{port} {net} 0 receiver")
    return "\n".join(lines)


# oscillator with its loads

def oscillator_block(prefix, band, vtune_net, vdd, start=True):
    """qvco at one band, trim at the code before trim, bias, buffers and loads; nets carry the prefix."""
    p = prefix
    used = {port: f"{p}{port}" for port in
            ("ib_vco_i", "ib_vco_q", "ib_phase_i", "ib_phase_q", "ib_tap_i", "ib_tap_q", "vswing")}
    lines = [bias_block(p, used)]
    lines += [f"V{p}b{k} {p}b{k} 0 {level((band >> k) & 1, vdd)}" for k in range(4)]
    lines += [f"V{p}t{k} {p}t{k} 0 {level(iq_search.CODE_BEFORE_TRIM >> k & 1, vdd)}"
              for k in range(iq_search.BITS)]
    lines += [
        f"X{p}vco vdd 0 {vtune_net} {' '.join(f'{p}b{k}' for k in range(4))} "
        f"{' '.join(f'{p}t{k}' for k in range(iq_search.BITS))} {p}ib_vco_i {p}ib_vco_q {p}ip {p}in {p}qp {p}qn qvco",
        f"X{p}phase_i vdd 0 {p}ip {p}in {p}clk_i_p {p}clk_i_n {p}ib_phase_i {p}vswing phase_buf",
        f"X{p}phase_q vdd 0 {p}qp {p}qn {p}clk_q_p {p}clk_q_n {p}ib_phase_q {p}vswing phase_buf",
        f"X{p}load_i {p}clk_i_p {p}clk_i_n vload 0 serializer_load",
        f"X{p}load_q {p}clk_q_p {p}clk_q_n vload 0 serializer_load",
        f"X{p}tap_i vdd 0 {p}ip {p}in {p}tap_i_p {p}tap_i_n {p}ib_tap_i {p}vswing tap_buf",
        f"X{p}tap_q vdd 0 {p}qp {p}qn {p}tap_q_p {p}tap_q_n {p}ib_tap_q {p}vswing tap_buf",
        "* sampler and divider inputs",
        f"C{p}sample_p {p}tap_i_p 0 50f",
        f"C{p}sample_n {p}tap_i_n 0 50f",
        f"C{p}divider_p {p}tap_q_p 0 30f",
        f"C{p}divider_n {p}tap_q_n 0 30f",
    ]
    if start:
        lines.append(f"I{p}start {p}in {p}ip pulse(0 2m 0.25n 20p 20p 40p 1)")
    return "\n".join(lines)


OSCILLATOR_SOURCES = ({"vdd", "vload", "vtune"} | {f"b{k}" for k in range(4)}
                      | {f"t{k}" for k in range(iq_search.BITS)})


def oscillator_deck(setting, band, vtune_source, stop, data, saved, start=0.0):
    vdd = setting.vdd
    save = "" if saved == "all" else f"save {saved}"
    return f"""cobquad jitter: oscillator at band {band}
{setting.preamble(parents=("qvco",))}
{RECEIVER}
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Vtune vtune 0 {vtune_source}
{oscillator_block("", band, "vtune", vdd)}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
{save}
tran {TIME_STEP:.4e} {stop:.4e} {start:.4e} {TIME_STEP:.4e}
wrdata {data} {saved}
.endc
.end
"""


def rising(table, positive, negative, after=0.0):
    rises = waveform.crossings(table["time"], table[positive] - table[negative], 0.0, "rise")
    return rises[rises > after]


def frequency(rises, name):
    if rises.size < 6:
        raise decks.SimulationError(f"{name}: the oscillator did not start")
    return (rises.size - 1) / (rises[-1] - rises[0])


def run_oscillator(setting, band, vtune_source, tag, stop=RUN):
    data = f"{tag}.txt"
    decks.run(oscillator_deck(setting, band, vtune_source, stop, data, "v(ip) v(in)"), tag,
              setting.folder)
    return waveform.read_wrdata(setting.folder / data, ["v(ip)", "v(in)"])


def tune(setting):
    """Band search at the mid preset, then one run stepped from the low to the high preset
    for the curve and its lag; the gain code from the mid and high points, as the logic
    counts it."""
    low_level, mid, high_level = preset_levels(setting.vdd)
    curve = {}
    code = 0
    for bit in (8, 4, 2, 1):
        trial = code | bit
        table = run_oscillator(setting, trial, f"{mid:.4f}", f"band_{trial}")
        found = frequency(rising(table, "v(ip)", "v(in)", SETTLED), f"band {trial}")
        print(f"band search: band {trial} at {mid:.4f} V gives {found / 1e9:.4f} GHz"
              " (measured, schematic)")
        curve[trial] = found
        if found > TARGET_HZ:
            code = trial
    if code not in curve:
        table = run_oscillator(setting, code, f"{mid:.4f}", f"band_{code}")
        curve[code] = frequency(rising(table, "v(ip)", "v(in)", SETTLED), f"band {code}")

    # vtune stepped once the first level has settled as far as the band search's
    edge = RUN + 0.1e-9
    source = f"pwl(0 {low_level:.4f} {RUN:.4e} {low_level:.4f} {edge:.4e} {high_level:.4f})"
    table = run_oscillator(setting, code, source, "step", stop=2 * RUN)
    rises = rising(table, "v(ip)", "v(in)")
    low = frequency(rises[(rises > SETTLED) & (rises < RUN)], "step, low level")
    high = frequency(rises[rises > RUN + SETTLED], "step, high level")
    after = rises[rises > edge]
    progress = (1.0 / np.diff(after) - low) / (high - low)
    reached = np.flatnonzero(progress >= 1.0 - math.exp(-1.0))
    if not reached.size:
        raise decks.SimulationError("the frequency never reaches 63% of its step")
    lag = after[reached[0] + 1] - edge

    # vtune for 4 GHz on the parabola through the three levels
    volts = np.array([low_level, mid, high_level])
    hertz = np.array([low, curve[code], high])
    roots = [r.real for r in np.roots(np.polyfit(volts, hertz - TARGET_HZ, 2))
             if abs(r.imag) < 1e-12 and low_level <= r.real <= high_level]
    if not roots:
        raise decks.SimulationError(
            f"band {code} does not reach 4 GHz from {low_level:.3f} to {high_level:.3f} V")
    kvco = (high - low) / (high_level - low_level)
    gain_code = gain_code_at(curve[code], high, TARGET_HZ / 32)
    return {"band": code, "vtune": float(roots[0]), "kvco": kvco, "gain_code": gain_code,
            "curve": {low_level: low, mid: curve[code], high_level: high}, "lag": lag}


# decks held at instants of a transient

def read_nodes(path):
    """Every node voltage of a `wrdata all` file, device and branch vectors left out."""
    header = Path(path).read_text().split("\n", 1)[0].split()
    names = sorted({name for name in header if name != "time"})
    table = waveform.read_wrdata(path, names)
    return table, [name for name in names if "#" not in name]


def values_at(table, nodes, time):
    return {node: float(np.interp(time, table["time"], table[node])) for node in nodes}


def ramp(points):
    """PWL of a selector voltage through one value an instant."""
    values = list(points) if len(points) > 1 else [points[0], points[0]]
    return "pwl(v(select), " + ", ".join(f"{k}, {v:.6f}" for k, v in enumerate(values)) + ")"


class HeldDeck:
    """A circuit held, in turn, at the node voltages of several instants.

    Every node is held through 1 MH, a short at DC and open at every
    frequency of the analyses, so each instant's bias point is the
    transient's while its small-signal circuit stays whole. A node held
    ideally has its current sensed. One selector source steps through the
    instants: altering hundreds of sources costs far more than the runs.
    """

    def __init__(self, setting, tag, instants, held, ideal=(), levels=None):
        self.setting = setting
        self.tag = tag
        self.instants = instants
        self.held = held
        self.ideal = list(ideal)
        self.levels = levels or {}
        self.control = []
        self.files = {}
        self.echoes = []

    def lines(self):
        lines = ["Vselect select 0 dc 0"]
        for name in self.ideal:
            lines.append(f"Bhold_{name} held_{name} 0 V = {ramp([v[name] for v in self.instants])}")
            lines.append(f"Vsense_{name} {name} held_{name} 0")
        for k, name in enumerate(self.held):
            lines.append(f"Bhold_{k} held_{k} 0 V = {ramp([v[name] for v in self.instants])}")
            lines.append(f"Lhold_{k} {name} held_{k} {PIN_HENRY:g}")
        for net, values in self.levels.items():
            lines.append(f"Blevel_{net} {net} 0 V = {ramp(values)}")
        return "\n".join(lines)

    def at(self, index):
        self.control.append(f"alter Vselect = {index}")

    def noise(self, key, output, source, sweep, integrated=False):
        """One noise run; its spectrum, and its integral over a sweep, go to files."""
        self.control.append(f"noise {output} {source} {sweep} 1")
        if integrated:
            self.control.append(f"wrdata {self.tag}_{key}_total.txt all")
            self.files[f"{key}_total"] = f"{self.tag}_{key}_total.txt"
        if not sweep.startswith("lin 1 "):
            self.control.append("setplot previous")
        self.control.append(f"wrdata {self.tag}_{key}.txt all")
        self.control.append("destroy all")
        self.files[key] = f"{self.tag}_{key}.txt"

    def ac(self, key, sweep, drive, quiet, expression):
        """One AC run with `drive` at 1 and `quiet` at 0; echoes or writes the expression."""
        for source in quiet:
            self.control.append(f"alter {source} acmag = 0")
        self.control.append(f"alter {drive} acmag = 1")
        self.control.append(f"ac {sweep}")
        self.control.append(f"let real_part = real({expression})")
        self.control.append(f"let imaginary_part = imag({expression})")
        if sweep.startswith("lin 1 "):
            self.control.append(f'echo "{key} = $&real_part"')
            self.control.append(f'echo "{key}_imag = $&imaginary_part"')
            self.echoes += [key, f"{key}_imag"]
        else:
            self.control.append(f"wrdata {self.tag}_{key}.txt real_part imaginary_part")
            self.files[key] = f"{self.tag}_{key}.txt"
        self.control.append(f"alter {drive} acmag = 0")
        for source in quiet:
            self.control.append(f"alter {source} acmag = 1")
        self.control.append("destroy all")

    def run(self, circuit):
        text = f"""cobquad jitter: {self.tag}, held at instants of a transient
{circuit}
{self.lines()}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=8
{chr(10).join(self.control)}
.endc
.end
"""
        log = decks.run(text, self.tag, self.setting.folder)
        echoes = {key: decks.read_measure(log, key) for key in self.echoes}
        tables = {}
        for key, name in self.files.items():
            if key.startswith("z_"):
                tables[key] = read_response(self.setting.folder / name)
            else:
                tables[key] = jitter.read_noise_table(self.setting.folder / name)
        return echoes, tables


def read_response(path):
    """Frequencies and the complex response of an AC run written as real and imaginary parts."""
    try:
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError:
        raise decks.SimulationError(f"{path}: not a table of numbers") from None
    if rows.shape[1] != 3 or not np.all(np.isfinite(rows)):
        raise decks.SimulationError(f"{path}: expected frequency, real and imaginary columns")
    return rows[:, 0], rows[:, 1] + 1j * rows[:, 2]


# oscillator noise

def snapshot(setting, tuned):
    """Every node over the last cycles of a run at the locked vtune."""
    deck = oscillator_deck(setting, tuned["band"], f"{tuned['vtune']:.5f}", RUN, "snapshot.txt", "all",
                           start=RUN - 1.5e-9)
    decks.run(deck, "snapshot", setting.folder)
    return read_nodes(setting.folder / "snapshot.txt")


def held_nodes(nodes, sources, tank_nodes):
    """Nodes to hold: not the tank, the sources or a coil's inside.

    A coil's inner nodes join the tank through inductors, which are shorts
    at DC, so holding them would clash with the tank's own hold.
    """
    coils = []
    for line in (SPICE / "qvco.spice").read_text().lower().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("x") and fields[-1] == "coil":
            coils.append(f"xvco.{fields[0]}.")
            coils += [f"xvco.{net}" for net in fields[3:-2]]
    return [node for node in nodes
            if node not in tank_nodes and node not in sources
            and not any(node == coil or node.startswith(coil) for coil in coils)]


def oscillator_noise(setting, tuned, table, nodes, tank):
    """Current noise into the I tank at bias points of one cycle, the tank's loads and taps.

    The Q tank is the I tank's twin a quarter cycle later, so the I tank's
    figures stand for both.
    """
    vdd = setting.vdd
    rises = rising(table, "ip", "in")
    period = (rises[-1] - rises[0]) / (rises.size - 1)
    start = rises[-3]
    times = list(start + period * np.arange(SNAPSHOTS) / SNAPSHOTS)
    t = table["time"]
    tap_signal = table["tap_i_p"] - table["tap_i_n"]
    out_signal = table["clk_i_p"] - table["clk_i_n"]
    tap = waveform.crossings(t, tap_signal, 0.0, "rise")
    out = waveform.crossings(t, out_signal, 0.0, "rise")
    tap, out = tap[tap > start][0], out[out > start][0]
    instants = [values_at(table, nodes, time) for time in times + [tap, out]]

    tank_nodes = ["ip", "in", "qp", "qn"]
    held = held_nodes(nodes, OSCILLATOR_SOURCES, tank_nodes)
    deck = HeldDeck(setting, "tank_noise", instants, held, ideal=tank_nodes)
    injections = "\n".join(f"Iinject_{k} 0 {tank.net(net)} dc 0 ac 0" for k, net in enumerate(tank.inner))
    f0 = 1.0 / period
    for k in range(SNAPSHOTS):
        deck.at(k)
        deck.ac(f"current_{k}", f"lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}", "Vtune", ["Iin"],
                "i(vtune)")
        for j, net in enumerate(tank.inner):
            deck.ac(f"transfer_{net}_{k}", f"lin 1 {SIGN_HZ:g} {SIGN_HZ:g}", f"Iinject_{j}", ["Iin"],
                    "v(sense_i)")
        deck.noise(f"white_{k}", "v(sense_i)", "Iin", f"lin 1 {f0:.6e} {f0:.6e}")
        deck.noise(f"low_{k}", "v(sense_i)", "Iin", LOW_SWEEP)
    deck.at(0)
    for gate in tank.gate_nets:
        deck.noise(f"gate_{gate}", f"v({tank.net(gate)})", "Iin", LOW_SWEEP)
    deck.at(SNAPSHOTS)
    deck.noise("tap", "v(tap_i_p, tap_i_n)", "Iin", WIDE_SWEEP, integrated=True)
    deck.at(SNAPSHOTS + 1)
    deck.noise("output", "v(clk_i_p, clk_i_n)", "Iin", WIDE_SWEEP, integrated=True)

    circuit = f"""{setting.preamble(parents=("qvco",))}
{RECEIVER}
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Vtune vtune 0 dc {tuned['vtune']:.5f} ac 0
{oscillator_block("", tuned["band"], "vtune", vdd, start=False)}
* current held in the I tank, sensed as a floating source
Hsense_i1 sense_i1 0 Vsense_ip 0.5
Hsense_i sense_i sense_i1 Vsense_in -0.5
Iin in ip dc 0 ac 1
* test currents into the tank cell's inner nodes, for the sign of their transfer
{injections}"""
    echoes, tables = deck.run(circuit)

    # transfer of each inner net to the sensed current, over the cycle
    transfers = {net: np.array([echoes[f"transfer_{net}_{k}"] for k in range(SNAPSHOTS)])
                 for net in tank.inner}
    # vtune's source takes the charging current out of its positive end
    capacitance = [-echoes[f"current_{k}_imag"] / (2 * math.pi * CAPACITANCE_HZ) for k in range(SNAPSHOTS)]
    q_rise = waveform.crossings(t, table["qp"] - table["qn"], 0.0, "rise")
    return {
        "phases": 2 * math.pi * np.arange(SNAPSHOTS) / SNAPSHOTS, "tables": tables,
        "transfers": transfers,
        "capacitance": float(np.mean(capacitance)),
        "tap_slope": abs(float(np.interp(tap, t, np.gradient(tap_signal, t)))),
        "out_slope": abs(float(np.interp(out, t, np.gradient(out_signal, t)))),
        "tap_peak": float(np.max(tap_signal) - np.min(tap_signal)) / 4.0,
        "tap_common": float(np.mean(table["tap_i_p"] + table["tap_i_n"])) / 2.0,
        "q_lag": 2 * math.pi * ((q_rise[q_rise > start][0] - start) / period % 1.0),
        "swing": float(np.max(table["ip"] - table["in"]) - np.min(table["ip"] - table["in"])) / 2.0,
        "frequency": f0,
    }


# impulse sensitivity from kicks

def kick_source(name, positive, negative, times):
    peak = 2.0 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for start in times:
        points.append(f"{start:.6e} 0 {start + KICK_WIDTH / 2:.6e} {peak:.6g} {start + KICK_WIDTH:.6e} 0")
    return f"I{name} {negative} {positive} pwl({' '.join(points)})"


def impulse_sensitivity(setting, tuned, period, charge_max):
    """Twenty kicks into the I tank over two kicked copies, against an unkicked third."""
    vdd = setting.vdd
    count = 2 * KICKS_A_COPY
    stop = KICK_START + KICKS_A_COPY * KICK_SPACING + KICK_SPACING
    starts = {}
    for copy, first in (("a", 0), ("b", 1)):
        index = np.arange(KICKS_A_COPY)
        starts[copy] = KICK_START + index * KICK_SPACING + (2 * index + first) / count * period
    blocks = [oscillator_block(copy, tuned["band"], "vtune", vdd) for copy in ("r", "a", "b")]
    kicks = [kick_source(f"kick_{copy}", f"{copy}ip", f"{copy}in", starts[copy]) for copy in ("a", "b")]
    saved = " ".join(f"v({copy}ip) v({copy}in)" for copy in ("r", "a", "b"))
    step = period / STEPS_A_CYCLE
    deck = f"""cobquad jitter: charge kicks into the I tank, two kicked copies and one unkicked
{setting.preamble(parents=("qvco",))}
{RECEIVER}
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Vtune vtune 0 {tuned['vtune']:.5f}
{chr(10).join(blocks)}
* kicks of {KICK_CHARGE * 1e15:g} fC, triangles {KICK_WIDTH * 1e12:g} ps wide
{chr(10).join(kicks)}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save {saved}
tran {step:.4e} {stop:.4e} 0 {step:.4e}
wrdata kicks.txt {saved}
.endc
.end
"""
    decks.run(deck, "kicks", setting.folder)
    names = [f"v({copy}{node})" for copy in ("r", "a", "b") for node in ("ip", "in")]
    table = waveform.read_wrdata(setting.folder / "kicks.txt", names)
    reference = rising(table, "v(rip)", "v(rin)", 1e-9)
    reference_both = jitter.zero_crossings(table["time"], table["v(rip)"] - table["v(rin)"], 1e-9)
    times, shifts, constants = [], [], []
    for copy in ("a", "b"):
        centres = starts[copy] + KICK_WIDTH / 2
        kicked = jitter.zero_crossings(table["time"], table[f"v({copy}ip)"] - table[f"v({copy}in)"],
                                       1e-9)
        found, taus = jitter.kick_phase_shifts(centres, kicked, reference_both, KICK_SKIP,
                                               crossings_a_cycle=2)
        times.append(centres)
        shifts.append(found)
        constants.append(taus)
    # each copy's ten kicks cover the cycle alone, so a bad fit shows as a disagreement
    halves = [jitter.impulse_sensitivity(t, s, reference, KICK_CHARGE, charge_max).rms
              for t, s in zip(times, shifts)]
    if abs(halves[0] - halves[1]) > 0.3 * max(halves):
        raise decks.SimulationError(f"the kicked copies disagree: ISF rms {halves[0]:.3f} and {halves[1]:.3f}")
    isf = jitter.impulse_sensitivity(np.concatenate(times), np.concatenate(shifts), reference,
                                     KICK_CHARGE, charge_max)
    return isf, constants


# detector, pulser and reference buffer

def stepped(values, name):
    """PWL source holding values[k] through reference cycle k, changed 3.5 ns before
    its edge, where the sampler tracks again and the pump pulse before has ended."""
    points = [f"0 {values[0]:.6g}"]
    for cycle in range(1, len(values)):
        change = SOURCE_DELAY + cycle * REFERENCE_PERIOD - 3.5e-9
        points.append(f"{change:.4e} {values[cycle - 1]:.6g} {change + 10e-12:.4e} {values[cycle]:.6g}")
    return f"V{name} {name} 0 pwl({' '.join(points)})"


def detector_circuit(setting, vtune, tap_common, tap_peak, held=False):
    """Reference through 50 ohm and the pad, buffer, pulser, and the detector fed by the tap's sine.

    Held, the reference and the taps come from the held deck's levels, and
    the reference has a 0 V source in series for the noise runs to refer to.
    """
    vdd = setting.vdd
    used = {"ib_sspd": "ib_sspd", "ib_pulser": "ib_pulser"}
    if held:
        sources = "Vsource ref_source ref_level dc 0 ac 1"
    else:
        tap = (f"{tap_common:.4f} + {{sign}}{tap_peak:.4f}*sin(2*pi*{TARGET_HZ}*(time - {SOURCE_MIDPOINT})"
               " + v(phase))")
        sources = "\n".join([
            f"Vsource ref_source 0 pulse(0 {vdd} {SOURCE_DELAY} 0.3n 0.3n 3.7n 8n)",
            f"Btap_p tap_source_p 0 V = {tap.format(sign='')}",
            f"Btap_n tap_source_n 0 V = {tap.format(sign='-')}",
        ])
    return f"""{setting.preamble(parents=())}
{RECEIVER}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vgain0 gain0 0 {level(GAIN_CODE & 1, vdd)}
Vgain1 gain1 0 {level(GAIN_CODE & 2, vdd)}
{bias_block("", used)}
{sources}
Rsource ref_source pad 50
Cpad pad 0 0.5p
Xref_buf vdd 0 pad ref ref_buf
* PFD flip-flop clock, window counter and wire
Cref_load ref 0 15f
Xpulser vdd 0 ref ib_pulser sample sample_b pump_en pulser
* the tap buffer's output, a sine behind its output resistance
Rtap_p tap_source_p tap_p {TAP_RESISTANCE}
Rtap_n tap_source_n tap_n {TAP_RESISTANCE}
Xsspd vdd 0 tap_p tap_n sample sample_b pump_en gain0 gain1 en ib_sspd out sspd
* pump into the locked tuning voltage
Vout out 0 {vtune:.5f}"""


DETECTOR_SOURCES = {"vdd", "en", "gain0", "gain1", "ref_source", "tap_source_p", "tap_source_n",
                    "out", "phase"}


def edge_after(table, node, direction, after, threshold):
    found = waveform.crossings(table["time"], table[node], threshold, direction)
    found = found[found > after]
    if not found.size:
        raise decks.SimulationError(f"{node} does not {direction} after {after:.4g} s")
    return float(found[0])


def detector_run(setting, tuned, tap_common, tap_peak, phases_deg, tag, saved="all"):
    """Charge into the pump's output in each reference cycle of a phase schedule.

    Cycles run case 0 twice, the cases in turn, then case 0 again: the first
    two settle the bias and the pump, and the last shows that no cycle
    carries charge into the next.
    """
    schedule = [phases_deg[0], phases_deg[0]] + list(phases_deg) + [phases_deg[0]]
    stop = SOURCE_DELAY + (len(schedule) - 1) * REFERENCE_PERIOD + 7e-9
    data = f"{tag}.txt"
    save = "" if saved == "all" else f"save {saved}"
    deck = f"""cobquad jitter: detector through a phase schedule
{detector_circuit(setting, tuned['vtune'], tap_common, tap_peak)}
{stepped([math.radians(p) for p in schedule], "phase")}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
{save}
tran {TIME_STEP} {stop:.4e} 0 {TIME_STEP}
wrdata {data} all
.endc
.end
"""
    decks.run(deck, tag, setting.folder)
    table, nodes = read_nodes(setting.folder / data)
    charges = []
    for cycle in range(len(schedule)):
        begin = max(SOURCE_DELAY + cycle * REFERENCE_PERIOD - 1e-9, 0.0)
        charges.append(waveform.charge(table["time"], table["vout#branch"], begin,
                                       min(begin + REFERENCE_PERIOD, table["time"][-1])))
    first, repeat = charges[2], charges[-1]
    if abs(first - repeat) > max(0.05 * abs(first), 0.5e-15):
        raise decks.SimulationError(f"{tag}: case 0 gives {first:.4g} C, then {repeat:.4g} C")
    return table, nodes, charges[2:-1]


def detector(setting, tuned, tap_common, tap_peak):
    """Lock point, gain and timing of the detector, measured as the spur bench does."""
    slope = -1 if tuned["kvco"] > 0 else 1
    _, _, charges = detector_run(setting, tuned, tap_common, tap_peak, SWEEP_DEGREES, "sweep",
                                 saved="v(phase) i(vout)")
    coarse = spur_bench.lock_phase(SWEEP_DEGREES, charges, slope)
    cases = [coarse, coarse - GAIN_STEP, coarse + GAIN_STEP]
    table, nodes, charges = detector_run(setting, tuned, tap_common, tap_peak, cases, "gain")
    if np.polyfit([0.0, -GAIN_STEP, GAIN_STEP], charges, 1)[0] * slope <= 0.0:
        raise decks.SimulationError("the detector's slope at the lock point has the wrong sign")
    gain = abs(spur_bench.detector_gain(charges[2], charges[1], GAIN_STEP))

    # timing in the lock case's cycle, the third of the run
    after = SOURCE_DELAY + 2 * REFERENCE_PERIOD - 0.5e-9
    half = setting.vdd / 2
    reference_edge = edge_after(table, "pad", "rise", after, half)
    sample_edge = edge_after(table, "sample", "fall", after, half)
    pump_rise = edge_after(table, "pump_en", "rise", after, half)
    pump_fall = edge_after(table, "pump_en", "fall", pump_rise, half)
    held = table["xsspd.hp"] - table["xsspd.hn"]
    held_slope = abs(float(np.interp(sample_edge - HOLD_BEFORE, table["time"],
                                     np.gradient(held, table["time"]))))
    return {"gain": gain, "table": table, "nodes": nodes, "after": after,
            "sample_edge": sample_edge, "held_slope": held_slope,
            "sample_delay": sample_edge - reference_edge, "pump_width": pump_fall - pump_rise,
            "pump_middle": 0.5 * (pump_rise + pump_fall)}


# chain from the pad to the sampling edge: node and the edge it makes on a rising reference
CHAIN = [("pad", "rise"), ("xref_buf.mid", "fall"), ("ref", "rise"), ("xpulser.ref_b", "fall"),
         ("xpulser.ref_d", "rise"), ("sample", "fall")]


def detector_noise(setting, tuned, tap_common, tap_peak, found):
    """Noise at each edge of the sampling chain, the sampler's held voltage and the pump's current."""
    table, nodes = found["table"], found["nodes"]
    t = table["time"]
    edges = []
    for node, direction in CHAIN:
        time = edge_after(table, node, direction, found["after"], setting.vdd / 2)
        edges.append((node, time, abs(float(np.interp(time, t, np.gradient(table[node], t))))))
    times = [time for _, time, _ in edges] + [found["pump_middle"], found["sample_edge"] - HOLD_BEFORE]
    instants = [values_at(table, nodes, time) for time in times]
    levels = {net: [float(np.interp(time, t, table[net])) for time in times]
              for net in ("ref_source", "tap_source_p", "tap_source_n")}
    levels["ref_level"] = levels.pop("ref_source")
    held = [n for n in nodes if n not in DETECTOR_SOURCES]
    deck = HeldDeck(setting, "detector_noise", instants, held, levels=levels)

    tests = []
    for k, (node, _, _) in enumerate(edges):
        deck.at(k)
        deck.noise(f"edge_{k}", f"v({node})", "Vsource", WIDE_SWEEP, integrated=True)
        deck.ac(f"z_{k}", WIDE_SWEEP, f"Itest_{k}", ["Vsource"], f"v({node})")
        tests.append(f"Itest_{k} 0 {node} dc 0 ac 0")
    deck.at(len(edges))
    deck.noise("pump", "v(sense_out)", "Vsource", LOW_SWEEP)
    deck.at(len(edges) + 1)
    deck.noise("held", "v(xsspd.hp, xsspd.hn)", "Vsource", WIDE_SWEEP, integrated=True)
    circuit = f"""{detector_circuit(setting, tuned['vtune'], tap_common, tap_peak, held=True)}
* pump current sensed
Hsense_out sense_out 0 Vout 1
* test currents for each edge's node impedance
{chr(10).join(tests)}"""
    _, tables = deck.run(circuit)
    return edges, tables


# loop filter

def filter_values(setting, vtune):
    """R1, C1, C2, R3, C3 as built, and the resistors' noise, from ac and .noise at vtune."""
    vdd = setting.vdd
    omega = 2 * math.pi * 1e6
    used = {"vpre_low": "vpre_low", "vpre_mid": "vpre_mid", "vpre_high": "vpre_high"}
    deck = f"""cobquad jitter: loop filter held at the locked tuning voltage
{setting.preamble(parents=())}
{RECEIVER}
Vdd vdd 0 {vdd}
{bias_block("", used)}
Vhold hold 0 0
Xlpf vdd 0 vc vtune hold hold hold vpre_low vpre_mid vpre_high lpf
Vvc vc 0 dc {vtune:.5f} ac 0
Vzero xlpf.zero 0 dc {vtune:.5f} ac 0
Vvt vtune 0 dc {vtune:.5f} ac 0
Hsense sense 0 Vvc 1
Iin 0 vc dc 0 ac 0
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
alter Vzero acmag = 1
ac lin 1 1e6 1e6
let r1 = 1 / real(i(vvc))
let c1 = -imag(i(vzero)) / {omega:.8e}
echo "r1 = $&r1"
echo "c1 = $&c1"
alter Vzero acmag = 0
alter Vvt acmag = 1
ac lin 1 1e6 1e6
let r3 = 1 / real(i(vvc))
let c3 = -imag(i(vvt)) / {omega:.8e}
echo "r3 = $&r3"
echo "c3 = $&c3"
alter Vvt acmag = 0
alter Vvc acmag = 1
ac lin 1 1e6 1e6
let c2 = -imag(i(vvc)) / {omega:.8e}
echo "c2 = $&c2"
alter Vvc acmag = 0
alter Iin acmag = 1
noise v(sense) Iin {LOW_SWEEP} 1
setplot previous
wrdata filter_noise.txt all
.endc
.end
"""
    log = decks.run(deck, "filter", setting.folder)
    values = {name: decks.read_measure(log, name) for name in ("r1", "c1", "c2", "r3", "c3")}
    for name, value in values.items():
        if value <= 0.0:
            raise decks.SimulationError(f"filter {name} measured {value:.4g}, not positive")
    return values, jitter.read_noise_table(setting.folder / "filter_noise.txt")


# spectra by group and loop source

def on_grid(frequencies, density):
    """A density from a sweep's points onto the grid, as a power law between them."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies[0] > GRID[0] * (1 + 1e-9) or frequencies[-1] < GRID[-1]:
        raise decks.SimulationError("a noise sweep does not cover 10 kHz to 40 MHz")
    density = np.maximum(np.asarray(density, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(GRID), np.log(frequencies), np.log(density)))


class Budget:
    """Source densities of each group, by the loop source that they enter as."""

    def __init__(self, tank):
        self.tank = tank
        self.spectra = {group: {source: np.zeros(GRID.size) for source in SOURCES} for group in ORDER}
        self.additive = {group: np.zeros(GRID.size) for group in ORDER}

    def group(self, part):
        return group_of(part, self.tank)

    def add(self, group, source, density):
        if group in self.spectra:
            self.spectra[group][source] = self.spectra[group][source] + density

    def sums(self, table, flicker, row=None):
        """Each group's total of the table's white or 1/f parts."""
        totals = {}
        for part, value in table.parts.items():
            if table.flicker(part) == flicker:
                group = self.group(part)
                totals[group] = totals.get(group, 0.0) + (value if row is None else value[row])
        return totals


def flicker_signs(part, tank, transfers):
    """Sign of a 1/f source's transfer to the sensed current at each bias point, or None.

    A transistor's noise current runs from drain to source inside it, so
    its transfer is the source node's less the drain node's. The bias cell
    reaches the tank only through the tail mirror's input. Elsewhere the
    sign is not known and the bound stands.
    """
    match = re.search(r"\.xvco\.xtank_i\.(\w+)\.", part)
    if match and match.group(1) in tank.transistors:
        ends = []
        for net in tank.transistors[match.group(1)]:
            fixed = tank.net(net)
            ends.append(np.full(SNAPSHOTS, fixed) if isinstance(fixed, float) else transfers.get(net))
        if any(end is None for end in ends):
            return None
        transfer = ends[1] - ends[0]
    elif re.search(r"\.xbias\.|\.xrx_", part):
        transfer = transfers["ib"]
    else:
        return None
    return np.where(transfer >= 0.0, 1.0, -1.0)


def oscillator_spectra(budget, tank, noise, isf):
    """Free-running phase noise of each group: the I tank's figure twice, the Q tank being its twin."""
    phases = noise["phases"]
    whites = [noise["tables"][f"white_{k}"] for k in range(SNAPSHOTS)]
    lows = [noise["tables"][f"low_{k}"] for k in range(SNAPSHOTS)]
    low_f = lows[0].frequencies
    free = np.zeros(GRID.size)
    by_group = {group: np.zeros(GRID.size) for group in ORDER}

    # white parts, summed by group at each bias point
    totals = [budget.sums(table, flicker=False, row=0) for table in whites]
    for group in ORDER:
        white = np.array([total.get(group, 0.0) for total in totals])
        if np.any(white > 0.0):
            by_group[group] += 2 * jitter.oscillator_phase_noise(GRID, isf, white, phases=phases)

    # 1/f parts device by device, signed where the transfer's sign is known
    flicker = {group: np.zeros(low_f.size) for group in ORDER}
    for part in lows[0].parts:
        if not lows[0].flicker(part):
            continue
        rows = np.array([table.parts[part] for table in lows])
        if not np.any(rows > 0.0):
            continue
        signs = flicker_signs(part, tank, noise["transfers"])
        group = budget.group(part)
        if group in flicker:
            flicker[group] += 2 * jitter.oscillator_phase_noise(
                low_f, isf, np.zeros(SNAPSHOTS), rows, phases=phases, flicker_signs=signs)
    for group in ORDER:
        if np.any(flicker[group] > 0.0):
            by_group[group] += on_grid(low_f, flicker[group])
        budget.add(group, "oscillator_phase", by_group[group])
        free += by_group[group]
    return free


def gate_spectra(budget, noise):
    """Varactor gate noise as a tuning voltage.

    Each of the n like gates of both tanks moves 1/n of Kvco; the Q tank's
    gates are the I tank's twins.
    """
    tables = [table for key, table in noise["tables"].items() if key.startswith("gate_")]
    gates = 2 * len(tables)
    share = 2.0 / gates ** 2
    for table in tables:
        for flicker in (False, True):
            for group, density in budget.sums(table, flicker).items():
                if np.any(density > 0.0):
                    budget.add(group, "vtune_voltage", on_grid(table.frequencies, density * share))


def stationary_timing(budget, table, total, slope, rate, source="reference_time"):
    """A linear stage's noise at its crossing over the slew there.

    White parts, integrated, give each edge's own jitter, sampled at the
    edge rate; 1/f parts, slow beside an edge, keep their spectrum.
    """
    def add(group, density):
        if source is not None:
            budget.add(group, source, density)
        elif group in budget.additive:
            budget.additive[group] += density

    for group, variance in budget.sums(total, flicker=False).items():
        sigma = jitter.crossing_jitter_s(math.sqrt(float(variance[0])), slope)
        add(group, np.full(GRID.size, jitter.sampled_density(sigma, rate)))
    low = table.frequencies <= 1e8
    for group, density in budget.sums(table, flicker=True).items():
        if np.any(density > 0.0):
            add(group, on_grid(table.frequencies[low], density[low] / slope ** 2))


def switching_timing(budget, table, total, response, slope, vdd):
    """An inverter's noise at its crossing: the charge that its noise current gathers over the edge."""
    f, z = response
    if not np.allclose(f, table.frequencies, rtol=1e-6):
        raise decks.SimulationError("impedance and noise sweeps differ")
    middle = int(np.argmin(np.abs(np.log(f / EDGE_HZ))))
    capacitance = float(np.imag(1.0 / z[middle])) / (2 * math.pi * f[middle])
    window = vdd / slope
    white = budget.sums(table, flicker=False)
    for group, variance in budget.sums(total, flicker=False).items():
        current = float(white[group][middle]) / abs(z[middle]) ** 2
        sigma = jitter.crossing_jitter_s(
            math.sqrt(jitter.edge_noise_v2(float(variance[0]), current, capacitance, window)), slope)
        budget.add(group, "reference_time", np.full(GRID.size, jitter.sampled_density(sigma, REFERENCE_HZ)))
    low = f <= 1e8
    for group, density in budget.sums(table, flicker=True).items():
        if not np.any(density > 0.0):
            continue
        gathered = density / np.abs(z) ** 2 * (window / capacitance) ** 2
        budget.add(group, "reference_time",
                   on_grid(f[low], np.minimum(density, gathered)[low] / slope ** 2))
    return capacitance


def pump_spectra(budget, table, duty):
    """Pump current noise while its pulse is on: duty times the white, duty squared the 1/f."""
    for group, white in budget.sums(table, flicker=False).items():
        budget.add(group, "vc_current", np.full(GRID.size, duty * float(white[-1])))
    for group, density in budget.sums(table, flicker=True).items():
        if np.any(density > 0.0):
            budget.add(group, "vc_current", on_grid(table.frequencies, duty ** 2 * density))


def filter_spectra(budget, table, values):
    for part, value in table.parts.items():
        if ".xlpf.xr1." in part:
            source, scale = "r1_voltage", values["r1"] ** 2
        elif re.search(r"\.xlpf\.xr3[ab]\.", part):
            source, scale = "r3_voltage", values["r3"] ** 2
        else:
            source, scale = "vc_current", 1.0
        if np.any(value > 0.0):
            budget.add(budget.group(part), source, on_grid(table.frequencies, value * scale))


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return decks.cpu_minutes() + (usage.ru_utime + usage.ru_stime) / 60.0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner, when run outside signoff")
    parser.add_argument("--folder", help="run folder, when run outside signoff")
    arguments = parser.parse_args()
    setting = decks.Setting(arguments.corner, arguments.folder)
    tank = Tank(setting.cells)
    print(f"jitter bench: random jitter estimate on the schematic at {setting.corner}")

    # oscillator at 4 GHz
    tuned = tune(setting)
    print(f"band = {tuned['band']}")
    print(f"vtune_v = {tuned['vtune']:.4f}")
    print(f"kvco_mhz_per_v = {tuned['kvco'] / 1e6:.1f}")
    print(f"gain_code = {tuned['gain_code']}")
    print(f"tuning_lag_ns = {tuned['lag'] * 1e9:.3f}")

    table, nodes = snapshot(setting, tuned)
    noise = oscillator_noise(setting, tuned, table, nodes, tank)
    tuned["curve"][round(tuned["vtune"], 5)] = noise["frequency"]
    charge_max = noise["swing"] / ((2 * math.pi * noise["frequency"]) ** 2 * coil_inductance(setting.cells))
    print(f"oscillator_ghz = {noise['frequency'] / 1e9:.4f}")
    print(f"tank_swing_v = {noise['swing']:.4f}")
    print(f"varactor_pf = {noise['capacitance'] * 1e12:.3f}")
    print(f"q_lag_deg = {math.degrees(noise['q_lag']):.2f}")

    isf, constants = impulse_sensitivity(setting, tuned, 1.0 / noise["frequency"], charge_max)
    print(f"isf_rms = {isf.rms:.4f}")
    print(f"isf_dc = {isf.dc:.4f}")
    print(f"charge_max_pc = {charge_max * 1e12:.4f}")
    print("decays after a kick (ns): " + ", ".join(f"{t * 1e9:.2f}" for taus in constants for t in taus))

    # detector and filter
    found = detector(setting, tuned, noise["tap_common"], noise["tap_peak"])
    print(f"detector_gain_ua_per_rad = {found['gain'] * 1e6:.3f}")
    print(f"sample_delay_ps = {found['sample_delay'] * 1e12:.1f}")
    print(f"pump_width_ps = {found['pump_width'] * 1e12:.1f}")
    edges, detector_tables = detector_noise(setting, tuned, noise["tap_common"], noise["tap_peak"], found)
    values, filter_table = filter_values(setting, tuned["vtune"])
    for name, scale, unit in (("r1", 1e-3, "kohm"), ("c1", 1e12, "pf"), ("c2", 1e12, "pf"),
                              ("r3", 1e-3, "kohm"), ("c3", 1e12, "pf")):
        print(f"{name}_{unit} = {values[name] * scale:.4f}")

    # loop model on this run's figures
    curve = sorted(tuned["curve"].items())
    parameters = LoopParameters(
        corner=setting.corner,
        tuning_curves={tuned["band"]: [[v, f] for v, f in curve]},
        tuning_time_constant_s=tuned["lag"],
        varactor_capacitance_f=noise["capacitance"],
        detector_gain_a_per_rad=found["gain"],
        detector_offset_a=float("nan"),
        pump_width_s=found["pump_width"],
        sample_delay_s=found["sample_delay"],
        fll_source_a=float("nan"), fll_sink_a=float("nan"),
        dead_zone_up_deg=float("nan"), dead_zone_dn_deg=float("nan"),
        passed_charge_up_c=float("nan"), passed_charge_dn_c=float("nan"),
        flag_up_deg=float("nan"), flag_dn_deg=float("nan"),
        r1_ohm=values["r1"], c1_f=values["c1"], c2_f=values["c2"], r3_ohm=values["r3"],
        c3_f=values["c3"], preset_v=(float("nan"),) * 3, window_v=(float("nan"),) * 2,
        source="schematic", run=f"jitter bench at {setting.corner}",
        extra={"not measured here": "frequency loop, dead zone, flags, presets and window; "
                                    "the linear model reads none of them"},
    )
    loop = LinearLoop(parameters, tuned["band"], tuned["vtune"], tuned["gain_code"])
    print(f"loop_bandwidth_mhz = {loop.bandwidth_hz() / 1e6:.3f}  (model on this run's figures)")
    print(f"phase_margin_deg = {loop.phase_margin_deg():.1f}  (model on this run's figures)")

    # source densities by group
    budget = Budget(tank)
    free = oscillator_spectra(budget, tank, noise, isf)
    gate_spectra(budget, noise)
    for k, (_, _, slope) in enumerate(edges):
        switching_timing(budget, detector_tables[f"edge_{k}"], detector_tables[f"edge_{k}_total"],
                         detector_tables[f"z_{k}"], slope, setting.vdd)
    stationary_timing(budget, noise["tables"]["tap"], noise["tables"]["tap_total"],
                      noise["tap_slope"], REFERENCE_HZ)
    stationary_timing(budget, detector_tables["held"], detector_tables["held_total"],
                      found["held_slope"], REFERENCE_HZ)
    pump_spectra(budget, detector_tables["pump"], found["pump_width"] / REFERENCE_PERIOD)
    filter_spectra(budget, filter_table, values)
    # each output edge's own jitter, outside the loop
    stationary_timing(budget, noise["tables"]["output"], noise["tables"]["output_total"],
                      noise["out_slope"], noise["frequency"], source=None)
    for group in ORDER:
        budget.additive[group] *= (2 * math.pi * TARGET_HZ) ** 2

    # through the loop
    outputs = {}
    for group in ORDER:
        density = budget.additive[group].copy()
        for source in SOURCES:
            density += budget.spectra[group][source] * loop.noise_transfer(source, GRID)
        outputs[group] = density
    shares = {group: jitter.rms_jitter_s(GRID, outputs[group], TARGET_HZ, F_LOW, F_HIGH)
              for group in ORDER}
    total = math.sqrt(sum(value ** 2 for value in shares.values()))
    through_model = loop.integrated_jitter_s(
        {source: sum(budget.spectra[group][source] for group in ORDER) for source in SOURCES},
        F_LOW, F_HIGH, frequencies=GRID)
    additive = jitter.rms_jitter_s(GRID, sum(budget.additive.values()), TARGET_HZ, F_LOW, F_HIGH)
    if abs(math.hypot(through_model, additive) - total) > 1e-3 * total:
        raise decks.SimulationError("the budget's shares do not add up to the model's total")

    # results
    print(f"rj_ps = {total * 1e12:.4f}  ({NOTE}, 10 kHz to 40 MHz)")
    for group in ORDER:
        print(f"rj_{group}_ps = {shares[group] * 1e12:.4f}  ({NOTE})")
    rows = [f"# random jitter estimate by source, 10 kHz to 40 MHz, schematic, {setting.corner}, "
            "jitter bench", "source,estimate_ps_rms"]
    rows += [f"{group},{shares[group] * 1e12:.5f}" for group in ORDER]
    rows.append(f"total,{total * 1e12:.5f}")
    (setting.folder / "jitter_budget.csv").write_text("\n".join(rows) + "\n")
    shown = [group for group in ORDER if np.all(outputs[group] > 0.0)]
    header = ["frequency_hz", "total_dbc_hz", "free_running_dbc_hz"] + [f"{g}_dbc_hz" for g in shown]
    columns = [GRID, jitter.dbc_per_hz(sum(outputs.values())), jitter.dbc_per_hz(free)]
    columns += [jitter.dbc_per_hz(outputs[g]) for g in shown]
    lines = [f"# phase noise estimate at the 4 GHz output by source, schematic, {setting.corner}, "
             "jitter bench", ",".join(header)]
    lines += [",".join(f"{column[k]:.6g}" for column in columns) for k in range(GRID.size)]
    (setting.folder / "phase_noise.csv").write_text("\n".join(lines) + "\n")
    print("measured in this run for the loop model: tuning curve and its time constant, varactor "
          "capacitance, detector gain, pump width, sample delay, R1, C1, C2, R3, C3")
    print(f"cpu_minutes = {cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (decks.SimulationError, waveform.WaveformError, ModelError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
