#!/usr/bin/env python3
"""Reference spur from the locked ripple on vtune and the oscillator gain.

Runs five decks at the corner signoff gives: the oscillator at two tuning
voltages, a phase sweep of the detector, the detector around its lock point,
the pump's offset against the tuning voltage with equal inputs, and every
pump held at lock (the detector and its pump, the dead-zone PFD and the
frequency pump, idle behind the dead zone) with the filter and the
oscillator on vtune. The divider takes the Q tap's sine as the sampler
takes the I tap's.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cobquad import decks, iq_search, spur_bench, waveform  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OSCILLATOR_HZ = 4.0e9
# locked point: the reset band, with vtune where the band search leaves it
# (0.75 to 0.9 V at 1.8 V)
BAND = 8
VTUNE_LOCK = 0.8
VTUNE_STEP = 0.1
# tap buffer's output: 0.5 V peak differential, common mode 0.2 V below vdd
TAP_PEAK = 0.25
TAP_BELOW_VDD = 0.2
TAP_RESISTANCE = 200
TIME_STEP = 5e-12
# coarser step for the sweep, which only brackets the lock point that the gain
# run then fits at TIME_STEP; keep the ripple run at TIME_STEP, since at 10 ps
# the pump no longer balanced at that lock point and the spur moved by 7 dB
SWEEP_TIME_STEP = 10e-12
# oscillator runs: frequency counted from the settle time to the stop
OSCILLATOR_SETTLE = 5e-9
OSCILLATOR_STOP = 8e-9
# reference source, and its 50% point that the sine's phase refers to
SOURCE_DELAY = 2e-9
SOURCE_MIDPOINT = SOURCE_DELAY + 0.15e-9
SWEEP_DEGREES = [45.0 * k for k in range(8)]
GAIN_STEP = 10.0
# the middle code: above the codes chosen at tt and ff, so its ripple is the larger
GAIN_CODE = 2
# cycles that settle the bias and pump before the first counted case
OPENING_CYCLES = 1
RIPPLE_CYCLES = 3
RIPPLE_WINDOW = 2
RELEASE_CYCLES = 1
# tuning voltages for the offset: the lock range's ends, the window's ends, 50 mV
# inside them and the lock point; take the lock range's ends first, straight after
# the opening cycles at lock, since the pump recovers from the window's low end
# over more than a cycle
OFFSET_LEVELS = [0.7, 0.95, 0.3, 0.35, 0.8, 1.35, 1.5]
NEIGHBOURS = ("ref_buf", "pulser", "sspd", "lpf", "bias", "coil", "vco_tank", "vco_bank",
              "vco_trim", "tap_buf", "phase_buf", "cml_div2", "cml2cmos", "tspc_div2",
              "pfd_dz", "fll_cp")
# divider release before the first reference edge: div32 first rises some
# 0.7 ns later. Keep that rise after the buffered edge: a rise before it
# leaves UP high for a whole cycle, which the dead zone passes.
DIVIDER_LEAD = 0.4e-9
# buffered reference's load besides the pulser (PFD clock, window counter and
# wire), and the PFD's share of it, its clock pin (1.8 fF in the kit's
# liberty) and its own 3 fF of wire: where the PFD itself is in the deck,
# only the rest stands as a capacitor
REFERENCE_LOAD = 15e-15
PFD_REFERENCE_LOAD = 4.8e-15
# divided clock against the buffered reference: beyond this the run is not at lock
DIVIDED_PHASE_LIMIT = 45.0
BIAS_PORTS = ("ib_vco_i ib_vco_q ib_phase_i ib_phase_q ib_tap_i ib_tap_q ib_div "
              "ib_sspd ib_pulser ib_fll ib_qed vswing vpre_low vpre_mid vpre_high")


class Setting:
    """Paths and corner from signoff's environment."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                     "SIGNOFF_VDD") if name not in os.environ]
        if missing:
            raise decks.SimulationError(f"run under signoff: {', '.join(missing)} not set")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise decks.SimulationError(f"{path}: no such file")
        self.cells = self.netlist.read_text()
        # a configuration of the detector alone gives only its netlist
        self.neighbours = [name for name in NEIGHBOURS
                           if f".subckt {name} " not in self.cells.lower()]
        # the dead-zone PFD's logic cells, when the netlist does not carry them
        self.logic_cells = None
        if ".subckt sky130_fd_sc_hd__dfrtp_1 " not in self.cells.lower():
            self.logic_cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / decks.KIT_CELLS
            if not self.logic_cells.is_file():
                raise decks.SimulationError(f"{self.logic_cells}: no such file")

    def has_cell(self, name):
        return f".subckt {name} " in self.cells.lower() or name in self.neighbours

    def preamble(self, title):
        return "\n".join([
            title,
            f".include {self.header}",
            f".include {self.netlist}",
            *(f".include {ROOT / 'spice' / f'{name}.spice'}" for name in self.neighbours),
            *([f".include {self.logic_cells}"] if self.logic_cells else []),
            f".include {ROOT / 'spice' / 'qvco.spice'}",
            f".include {ROOT / 'spice' / 'divider.spice'}",
            ".options method=trap",
            "* receiving diode of an unused bias output",
            ".subckt spur_receiver pin vss",
            "XMd pin pin vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58",
            "Cw pin vss 20f",
            ".ends spur_receiver",
        ])


def bias_block(name, used):
    """Bias cell with every output it does not feed ending in a receiver diode."""
    ports = BIAS_PORTS.split()
    nets = [used.get(port, f"{name}_{port}") for port in ports]
    lines = [f"X{name} vdd 0 {' '.join(nets)} bias"]
    for port, net in zip(ports, nets):
        if port not in used and port.startswith("ib_"):
            lines.append(f"X{name}_{port} {net} 0 spur_receiver")
    return "\n".join(lines)


def common_subcircuits(setting):
    return "\n".join([
        "* reference through 50 ohm and the pad, buffer, pulser and detector, fed by the",
        "* tap's sine through the tap buffer's output resistance; v(phase) is the sine's",
        "* phase in radians at the reference source's midpoint",
        detector_subcircuit(setting, "spur_detector", TAP_PEAK),
        "* the same with the tap held at its common mode, for the pump's offset",
        detector_subcircuit(setting, "spur_detector_flat", 0.0),
        "* the same with the PFD's share of the reference's load left to the PFD itself",
        detector_subcircuit(setting, "spur_detector_pfd", TAP_PEAK,
                            REFERENCE_LOAD - PFD_REFERENCE_LOAD),
        frequency_subcircuit(setting),
    ])


def frequency_subcircuit(setting):
    """Divider on the Q tap's sine, dead-zone PFD and frequency pump, as in lock.

    The Q tap reaches the divider as the I tap reaches the sampler, through the
    tap buffer's output resistance, so div32 holds its phase to the reference
    as in lock; the ripple run's free-running oscillator lies up to 7% off
    4 GHz at band 8.
    """
    vdd = setting.vdd
    common = vdd - TAP_BELOW_VDD
    tap = (f"{common:.4f} + {{sign}}{TAP_PEAK}*cos(2*pi*{OSCILLATOR_HZ}*(time - {SOURCE_MIDPOINT})"
           " + v(phase))")
    return f"""
.subckt spur_frequency vdd ref phase divider_reset ib_div ib_fll en out
Btap_p tap_source_p 0 V = {tap.format(sign="")}
Btap_n tap_source_n 0 V = {tap.format(sign="-")}
Rtap_p tap_source_p tap_p {TAP_RESISTANCE}
Rtap_n tap_source_n tap_n {TAP_RESISTANCE}
Xdivider vdd 0 tap_p tap_n ib_div divider_reset div8 div16 div32 div64 divider
* wire to the PFD and the window counter
Cdiv16 div16 0 8f
Cdiv32 div32 0 10f
Cdiv64 div64 0 25f
Vbypass bypass 0 0
Vguard guard 0 {vdd}
Vclear clear 0 0
Xpfd vdd 0 ref div32 div16 bypass guard clear up dn flag activity pfd_dz
* wire, and the sequencer's inputs
Cup up 0 5f
Cdn dn 0 5f
Cflag flag 0 5f
Cactivity activity 0 5f
Xfll vdd 0 dn up en ib_fll out fll_cp
.ends spur_frequency
"""


def detector_subcircuit(setting, name, peak, reference_load=REFERENCE_LOAD):
    vdd = setting.vdd
    common = vdd - TAP_BELOW_VDD
    tap = (f"{common:.4f} + {{sign}}{peak}*sin(2*pi*{OSCILLATOR_HZ}*(time - {SOURCE_MIDPOINT})"
           " + v(phase))")
    return f"""
.subckt {name} vdd out gain0 gain1 en ib_pulser ib_sspd phase ref
Vsource source 0 pulse(0 1.8 {SOURCE_DELAY} 0.3n 0.3n 3.7n 8n)
Rsource source pad 50
Cpad pad 0 0.5p
Xref_buf vdd 0 pad ref ref_buf
* PFD flip-flop clock, window counter and wire
Cref_load ref 0 {reference_load * 1e15:.4g}f
Xpulser vdd 0 ref ib_pulser sample sample_b pump_en pulser
Btap_p tap_source_p 0 V = {tap.format(sign="")}
Btap_n tap_source_n 0 V = {tap.format(sign="-")}
Rtap_p tap_source_p tap_p {TAP_RESISTANCE}
Rtap_n tap_source_n tap_n {TAP_RESISTANCE}
Xsspd vdd 0 tap_p tap_n sample sample_b pump_en gain0 gain1 en ib_sspd out sspd
.ends {name}
"""


def oscillator_block(setting, prefix, vtune):
    """qvco at the band, trim at the code before trim, with its buffers and their loads."""
    vdd = setting.vdd
    phase_buffers = setting.has_cell("phase_buf")
    used = {"ib_vco_i": f"{prefix}_ib_i", "ib_vco_q": f"{prefix}_ib_q",
            "vswing": f"{prefix}_vswing"}
    for tank in ("i", "q"):
        used[f"ib_tap_{tank}"] = f"{prefix}_ib_tap_{tank}"
        if phase_buffers:
            used[f"ib_phase_{tank}"] = f"{prefix}_ib_phase_{tank}"
    lines = [bias_block(f"{prefix}_bias", used)]
    codes = " ".join(f"{prefix}_b{k}" for k in range(4))
    trims = " ".join(f"{prefix}_t{k}" for k in range(iq_search.BITS))
    lines.append(f"X{prefix} vdd 0 {vtune} {codes} {trims} {prefix}_ib_i {prefix}_ib_q "
                 f"{prefix}_ip {prefix}_in {prefix}_qp {prefix}_qn qvco")
    for k in range(4):
        lines.append(f"V{prefix}_b{k} {prefix}_b{k} 0 {vdd if (BAND >> k) & 1 else 0}")
    for k in range(iq_search.BITS):
        level = vdd if iq_search.CODE_BEFORE_TRIM >> k & 1 else 0
        lines.append(f"V{prefix}_t{k} {prefix}_t{k} 0 {level}")
    for tank in ("i", "q"):
        p, n = f"{prefix}_{tank}p", f"{prefix}_{tank}n"
        tap = f"{prefix}_tap_{tank}"
        lines.append(f"X{tap} vdd 0 {p} {n} {tap}_p {tap}_n {prefix}_ib_tap_{tank} "
                     f"{prefix}_vswing tap_buf")
        lines.append(f"* sampler or divider input\nC{tap}_p {tap}_p 0 40f\nC{tap}_n {tap}_n 0 40f")
        phase = f"{prefix}_phase_{tank}"
        if phase_buffers:
            lines.append(f"X{phase} vdd 0 {p} {n} {phase}_p {phase}_n {prefix}_ib_phase_{tank} "
                         f"{prefix}_vswing phase_buf")
            lines.append(f"* serializer input and wire\nC{phase}_p {phase}_p 0 60f\n"
                         f"C{phase}_n {phase}_n 0 60f")
        else:
            lines.append(f"* phase buffer input, until phase_buf is a cell of this bench\n"
                         f"C{phase}_p {p} 0 30f\nC{phase}_n {n} 0 30f")
    lines.append(f"* start-up kick\nI{prefix}_kick {prefix}_in {prefix}_ip "
                 f"pulse(0 2m 0.25n 20p 20p 40p 1)")
    return "\n".join(lines)


def gain_levels(code, vdd):
    return f"{vdd if code & 1 else 0}", f"{vdd if code & 2 else 0}"


# oscillator gain

def oscillator_deck(setting):
    low, high = VTUNE_LOCK - VTUNE_STEP, VTUNE_LOCK + VTUNE_STEP
    return f"""{setting.preamble(f"spur: oscillator at band {BAND}, vtune {low:.2f} and {high:.2f} V")}
Vdd vdd 0 {setting.vdd}
Vtune_low tune_low 0 {low}
Vtune_high tune_high 0 {high}
{oscillator_block(setting, "low", "tune_low")}
{oscillator_block(setting, "high", "tune_high")}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {TIME_STEP} {OSCILLATOR_STOP:.4e} 0 {TIME_STEP}
let low = v(low_ip) - v(low_in)
let high = v(high_ip) - v(high_in)
wrdata oscillator.txt low high
.endc
.end
"""


def measure_oscillator(setting):
    log = decks.run(oscillator_deck(setting), "oscillator", setting.folder)
    table = waveform.read_wrdata(setting.folder / "oscillator.txt", ["low", "high"])
    f_low = spur_bench.oscillator_frequency(table["time"], table["low"], OSCILLATOR_SETTLE)
    f_high = spur_bench.oscillator_frequency(table["time"], table["high"], OSCILLATOR_SETTLE)
    kvco = spur_bench.oscillator_gain(VTUNE_LOCK - VTUNE_STEP, f_low, VTUNE_LOCK + VTUNE_STEP, f_high)
    return kvco, f_low, f_high, log


# detector charge per cycle

def stepped(values, name, lead=3.5e-9):
    """PWL source that holds values[k] through reference cycle k.

    Each value is set `lead` before its cycle's reference edge. The default of
    3.5 ns falls where the sampler tracks again, after the pump pulse of the
    cycle before, which ends up to 3.1 ns after its edge at the cold end.
    """
    points = [f"0 {values[0]:.6g}"]
    for cycle in range(1, len(values)):
        change = SOURCE_DELAY + cycle * 8e-9 - lead
        points.append(f"{change:.4e} {values[cycle - 1]:.6g} {change + 10e-12:.4e} {values[cycle]:.6g}")
    return f"V{name} {name} 0 pwl({' '.join(points)})"


def detector_deck(setting, cases, title, step=TIME_STEP, frequency=False):
    """One detector through the cases (phase, code), one reference cycle each.

    Cycles run case 0 OPENING_CYCLES times, then case 0, case 1, ...,
    case N-1, and case 0 again: the opening cycles let the bias and the pump
    settle, and the last repeats the first counted case to show that no
    cycle carries charge into the next. With `frequency` the dead-zone PFD
    and the frequency pump run as in lock beside the detector, on its
    buffered reference, and pump into the same node.
    """
    vdd = setting.vdd
    schedule = [cases[0]] * OPENING_CYCLES + list(cases) + [cases[0]]
    phases = [math.radians(phase) for phase, _ in schedule]
    gain0 = [vdd if code & 1 else 0.0 for _, code in schedule]
    gain1 = [vdd if code & 2 else 0.0 for _, code in schedule]
    stop = SOURCE_DELAY + (len(schedule) - 1) * 8e-9 + 7e-9
    measures = []
    for cycle in range(len(schedule)):
        start = SOURCE_DELAY + cycle * 8e-9 - 1e-9
        measures.append(f"meas tran q_{cycle} integ i(Vout) from={max(start, 0):.4e} "
                        f"to={start + 8e-9:.4e}")
    first = SOURCE_DELAY + OPENING_CYCLES * 8e-9
    for name, node, edge in (("reference_edge", "pad", "rise"), ("sample_edge", "sample", "fall"),
                             ("pump_rise", "pump_en", "rise"), ("pump_fall", "pump_en", "fall")):
        measures.append(f"meas tran {name} when v(xdet.{node})={vdd / 2:.4f} {edge}=1 "
                        f"from={first - 1e-9:.4e}")
    # supply of the reference path, sampler and pump over the third case's cycle
    start = SOURCE_DELAY + (OPENING_CYCLES + 2) * 8e-9 - 1e-9
    for name, source in (("supply", "Vsupply"), ("feed_sspd", "Vfeed_sspd"),
                         ("feed_pulser", "Vfeed_pulser")):
        measures.append(f"meas tran {name} avg i({source}) from={start:.4e} to={start + 8e-9:.4e}")
    used = {"ib_sspd": "ib_sspd", "ib_pulser": "ib_pulser"}
    detector = "spur_detector"
    lines = []
    if frequency:
        used.update({"ib_div": "ib_div", "ib_fll": "ib_fll"})
        detector = "spur_detector_pfd"
        release = SOURCE_MIDPOINT - DIVIDER_LEAD
        lines = ["* divider held in reset until just before the first reference edge",
                 f"Vdivider divider_reset 0 pwl(0 {vdd} {release:.4e} {vdd} {release + 0.1e-9:.4e} 0)",
                 "Xfrequency vdd ref phase divider_reset ib_div ib_fll en out spur_frequency"]
        # the dead zone holds both pump inputs low from the first counted cycle
        for name in ("up", "dn"):
            measures.append(f"meas tran frequency_{name}_peak max v(xfrequency.{name}) "
                            f"from={first - 1e-9:.4e} to={stop:.4e}")
        for name, node in (("clock_edge", "ref"), ("divided_edge", "xfrequency.div32")):
            measures.append(f"meas tran {name} when v({node})={vdd / 2:.4f} rise=1 "
                            f"from={first - 2e-9:.4e}")
    return f"""{setting.preamble(f"spur: {title}")}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
{common_subcircuits(setting)}
{bias_block("bias", used)}
{chr(10).join(lines)}
{stepped(phases, "phase")}
{stepped(gain0, "gain0")}
{stepped(gain1, "gain1")}
* current sensors: the detector's supply and its two bias feeds
Vsupply vdd vdd_det 0
Vfeed_sspd ib_sspd ib_sspd_det 0
Vfeed_pulser ib_pulser ib_pulser_det 0
Xdet vdd_det out gain0 gain1 en ib_pulser_det ib_sspd_det phase ref {detector}
* pump into the locked tuning voltage
Vout out 0 {VTUNE_LOCK}
.control
set num_threads=1
tran {step} {stop:.4e} 0 {step}
{chr(10).join(measures)}
.endc
.end
"""


def run_detectors(setting, cases, tag, title, step=TIME_STEP, frequency=False):
    log = decks.run(detector_deck(setting, cases, title, step, frequency), tag, setting.folder)
    if frequency:
        for name in ("up", "dn"):
            if decks.read_measure(log, f"frequency_{name}_peak") > setting.vdd / 2:
                raise spur_bench.SpurError(f"the dead-zone PFD passed {name.upper()} at lock")
        lead = decks.read_measure(log, "clock_edge") - decks.read_measure(log, "divided_edge")
        divided = waveform.wrap_degrees(360.0 * lead / 8e-9)
        if abs(divided) > DIVIDED_PHASE_LIMIT:
            raise spur_bench.SpurError(f"divided clock {divided:.1f} deg from the reference: "
                                       "not at lock")
    charges = spur_bench.sequence_charges(log, len(cases), OPENING_CYCLES)
    timing = {name: decks.read_measure(log, name)
              for name in ("reference_edge", "sample_edge", "pump_rise", "pump_fall",
                           "supply", "feed_sspd", "feed_pulser")}
    return charges, timing


# pump offset against the tuning voltage

def offset_deck(setting):
    """The detector with equal inputs, pumping into each of OFFSET_LEVELS.

    Each level holds for two cycles and only the second counts: the step to it
    comes 5 ns into the first, after that cycle's pump pulse, so the charge
    that the step puts on out falls in the cycle that is left out. The run
    opens and closes with the locked voltage to show that the pump settled.
    """
    vdd = setting.vdd
    values = [VTUNE_LOCK, VTUNE_LOCK]
    previous = VTUNE_LOCK
    for level in OFFSET_LEVELS + [VTUNE_LOCK]:
        values += [previous, level]
        previous = level
    stop = SOURCE_DELAY + (len(values) - 1) * 8e-9 + 7e-9
    measures = []
    for cycle in range(len(values)):
        start = SOURCE_DELAY + cycle * 8e-9 - 1e-9
        measures.append(f"meas tran q_{cycle} integ i(Vout) from={max(start, 0):.4e} "
                        f"to={start + 8e-9:.4e}")
    first = SOURCE_DELAY + 8e-9
    for name, edge in (("pump_rise", "rise"), ("pump_fall", "fall")):
        measures.append(f"meas tran {name} when v(xdet.pump_en)={vdd / 2:.4f} {edge}=1 "
                        f"from={first - 1e-9:.4e}")
    g0, g1 = gain_levels(GAIN_CODE, vdd)
    used = {"ib_sspd": "ib_sspd", "ib_pulser": "ib_pulser"}
    return f"""{setting.preamble("spur: pump offset with equal inputs")}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vgain0 gain0 0 {g0}
Vgain1 gain1 0 {g1}
Vphase phase 0 0
{common_subcircuits(setting)}
{bias_block("bias", used)}
Xdet vdd out gain0 gain1 en ib_pulser ib_sspd phase ref spur_detector_flat
* the tuning voltage steps after the pump pulse of the cycle that is left out
{stepped(values, "out", lead=3e-9)}
.control
set num_threads=1
tran {TIME_STEP} {stop:.4e} 0 {TIME_STEP}
{chr(10).join(measures)}
.endc
.end
"""


def measure_offsets(setting):
    log = decks.run(offset_deck(setting), "offset", setting.folder)
    cycles = 2 + 2 * (len(OFFSET_LEVELS) + 1)
    charges = spur_bench.level_charges(log, cycles)
    width = decks.read_measure(log, "pump_fall") - decks.read_measure(log, "pump_rise")
    return [spur_bench.pulse_current(charge, width) for charge in charges], width


# ripple at lock

def frequency_block(setting, suffix):
    """Divider, dead-zone PFD and frequency pump as in the lock-point run, pumping into vc
    through a 0 V sensor."""
    vdd = setting.vdd
    x = suffix
    release = SOURCE_MIDPOINT - DIVIDER_LEAD
    return f"""* divider held in reset until just before the first reference edge
Vdivider_{x} divider_reset_{x} 0 pwl(0 {vdd} {release:.4e} {vdd} {release + 0.1e-9:.4e} 0)
Xfrequency_{x} vdd ref_{x} phase_{x} divider_reset_{x} ib_div_{x} ib_fll_{x} en_{x} fll_out_{x}
+ spur_frequency
Vfll_{x} vc_{x} fll_out_{x} 0
"""


def filter_block(setting, suffix, phase, enable):
    """Bias, detector at the phase, filter and oscillator on vtune, all named by suffix.

    With `enable` the detector's pump and the frequency pump run as in lock;
    without, neither is in the copy, nor the divider.
    """
    vdd = setting.vdd
    g0, g1 = gain_levels(GAIN_CODE, vdd)
    release = SOURCE_DELAY + RELEASE_CYCLES * 8e-9 - 2e-9
    x = suffix
    used = {"ib_sspd": f"ib_sspd_{x}", "ib_pulser": f"ib_pulser_{x}", "vpre_low": f"vpre_low_{x}",
            "vpre_mid": f"vpre_mid_{x}", "vpre_high": f"vpre_high_{x}"}
    detector = "spur_detector"
    if enable:
        used.update({"ib_div": f"ib_div_{x}", "ib_fll": f"ib_fll_{x}"})
        detector = "spur_detector_pfd"
    return f"""{bias_block(f"bias_{x}", used)}
Ven_{x} en_{x} 0 {vdd if enable else 0}
Vg0_{x} g0_{x} 0 {g0}
Vg1_{x} g1_{x} 0 {g1}
Vphase_{x} phase_{x} 0 {math.radians(phase):.6f}
Xdet_{x} vdd vc_{x} g0_{x} g1_{x} en_{x} ib_pulser_{x} ib_sspd_{x} phase_{x} ref_{x} {detector}
{frequency_block(setting, x) if enable else ""}* presets released
Vhold_{x} hold_{x} 0 0
Xlpf_{x} vdd 0 vc_{x} vtune_{x} hold_{x} hold_{x} hold_{x} vpre_low_{x} vpre_mid_{x} vpre_high_{x} lpf
* oscillator on vtune: its varactors are the filter's last capacitor
{oscillator_block(setting, f"osc_{x}", f"vtune_{x}")}
* start-up hold, a fixture: keeps vc at the locked voltage while the bias and
* the oscillator start, and opens 2 ns before reference cycle {RELEASE_CYCLES}
Vlock_{x} vlock_{x} 0 {VTUNE_LOCK}
Vrelease_{x} release_{x} 0 pwl(0 1 {release:.4e} 1 {release + 10e-12:.4e} 0)
Shold_{x} vc_{x} vlock_{x} release_{x} 0 start_hold
.ic v(xlpf_{x}.zero)={VTUNE_LOCK} v(vc_{x})={VTUNE_LOCK} v(vtune_{x})={VTUNE_LOCK}
"""


RIPPLE_SAVED = ["v(vtune_on)", "v(vtune_off)", "v(vc_on)", "v(vc_off)", "v(ref_on)",
                "v(xfrequency_on.div32)", "v(xfrequency_on.up)", "v(xfrequency_on.dn)"]


def ripple_deck(setting, phase):
    """Two copies from the same start, the pumps on in one and left out of the other.

    The oscillator's gate bias settles over some 70 ns after start-up and
    moves vtune by several mV meanwhile; the difference of the copies keeps
    only what the pumps do.
    """
    stop = SOURCE_DELAY + RIPPLE_CYCLES * 8e-9
    start = stop - RIPPLE_WINDOW * 8e-9
    return f"""{setting.preamble("spur: every pump and the filter held at lock")}
Vdd vdd 0 {setting.vdd}
{common_subcircuits(setting)}
.model start_hold sw(vt=0.5 vh=0.1 ron=10 roff=1e12)
* pump on
{filter_block(setting, "on", phase, True)}
* pump off
{filter_block(setting, "off", phase, False)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {" ".join(RIPPLE_SAVED)} i(Vfll_on)
tran {TIME_STEP} {stop:.4e} 0 {TIME_STEP}
meas tran frequency_pump_charge integ i(Vfll_on) from={start:.4e} to={stop:.4e}
wrdata ripple.txt {" ".join(RIPPLE_SAVED)}
.endc
.end
"""


def main():
    setting = Setting()

    # oscillator gain; the loop locks where more phase lowers the frequency
    kvco, f_low, f_high, _ = measure_oscillator(setting)
    slope = -1 if kvco > 0 else 1
    print(f"f_low_ghz = {f_low / 1e9:.4f}")
    print(f"f_high_ghz = {f_high / 1e9:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")

    # coarse lock point
    cases = [(phase, GAIN_CODE) for phase in SWEEP_DEGREES]
    charges, timing = run_detectors(setting, cases, "sweep", "phase sweep at gain code 2",
                                    SWEEP_TIME_STEP)
    coarse = spur_bench.lock_phase(SWEEP_DEGREES, charges, slope)

    # lock point and gain at every code
    cases = [(coarse - GAIN_STEP, GAIN_CODE), (coarse, GAIN_CODE), (coarse + GAIN_STEP, GAIN_CODE)]
    charges, timing = run_detectors(setting, cases, "gain", "lock point and gain, every pump on",
                                    frequency=True)
    fit = np.polyfit([-GAIN_STEP, 0.0, GAIN_STEP], charges, 1)
    if fit[0] * slope <= 0.0:
        raise spur_bench.SpurError("the detector's slope at the lock point has the wrong sign")
    lock = float(np.mod(coarse - fit[1] / fit[0], 360.0))
    gain = spur_bench.detector_gain(charges[2], charges[0], GAIN_STEP)

    sample_delay = timing["sample_edge"] - timing["reference_edge"]
    crossing = spur_bench.crossing_delay(
        timing["reference_edge"], timing["sample_edge"],
        SOURCE_MIDPOINT + OPENING_CYCLES * 8e-9, lock, slope, OSCILLATOR_HZ)
    print(f"lock_phase_deg = {lock:.2f}")
    print(f"sample_delay_ps = {sample_delay * 1e12:.1f}")
    print(f"lock_crossing_ps = {crossing * 1e12:.1f}")
    print(f"pump_start_ps = {(timing['pump_rise'] - timing['reference_edge']) * 1e12:.1f}")
    print(f"pump_width_ps = {(timing['pump_fall'] - timing['pump_rise']) * 1e12:.1f}")
    print(f"gain_ua_per_rad = {abs(gain) * 1e6:.3f}")
    print(f"supply_ua = {timing['supply'] * 1e6:.1f}")
    print(f"bias_feed_ua = {(timing['feed_sspd'] + timing['feed_pulser']) * 1e6:.1f}")

    # offset with equal inputs, as current during the pulse; positive sources into vtune
    offsets, _ = measure_offsets(setting)
    for level, offset in sorted(zip(OFFSET_LEVELS, offsets)):
        print(f"offset_ua_at_{level:.2f}".replace(".", "v") + f" = {offset * 1e6:.2f}")

    # ripple at lock, every pump on
    log = decks.run(ripple_deck(setting, lock), "ripple", setting.folder)
    table = waveform.read_wrdata(setting.folder / "ripple.txt", RIPPLE_SAVED)
    stop = SOURCE_DELAY + RIPPLE_CYCLES * 8e-9
    start = stop - RIPPLE_WINDOW * 8e-9
    divided = spur_bench.divided_phase(
        table["time"], table["v(ref_on)"], table["v(xfrequency_on.div32)"], setting.vdd / 2,
        start, stop)
    if abs(divided) > DIVIDED_PHASE_LIMIT:
        raise spur_bench.SpurError(f"divided clock {divided:.1f} deg from the reference: not at lock")
    pulses = sum(waveform.count_pulses(table["time"], table[name], setting.vdd / 2, start, stop)
                 for name in ("v(xfrequency_on.up)", "v(xfrequency_on.dn)"))
    if pulses:
        raise spur_bench.SpurError(f"the dead-zone PFD passed {pulses} pulses at lock")
    # the sensor's current flows from vc into the pump
    delivered = -decks.read_measure(log, "frequency_pump_charge") / RIPPLE_WINDOW
    print(f"divided_phase_deg = {divided:.2f}")
    print(f"frequency_pump_fc_per_cycle = {delivered * 1e15:.4f}")
    names = ["v(vtune_on)", "v(vtune_off)"]
    ripple, drift = spur_bench.periodic_ripple(
        table["time"], table[names[0]] - table[names[1]], spur_bench.REFERENCE_HZ, stop,
        RIPPLE_WINDOW)
    spur = spur_bench.spur_dbc(kvco, ripple)
    print(f"ripple_uv = {ripple * 1e6:.3f}")
    print(f"vtune_drift_uv_per_cycle = {drift * 1e6:.3f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"cpu_minutes = {decks.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (decks.SimulationError, waveform.WaveformError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        sys.exit(1)
