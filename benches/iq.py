#!/usr/bin/env python3
"""I/Q error before and after the two-pass trim, and the duty of the four phases.

The oscillator at about 4 GHz drives its phase buffers, their serializer
loads and the tap buffers; the quadrature detector sits on the phase
buffers' outputs. One ngspice session in pipe mode holds one transient for
the whole run: between a stop and a resume the bench alters the trim and
swap sources, so the oscillator keeps running and the mismatch sample stays
the same. The search is the sequencer's (cobquad.iq_search); each decision
is the comparator's level once it is final (see Bench.decide). A fixture of
two switches in the bench's copy of the detector sets its RC averages to
their settled values, in place of the RTL's 512 ns a trial.

Review cases, off by default: port_skew_ps = N puts a series resistance in
port A of the detector for about N ps of delay; detector_off = 1 measures
the error again with the detector's bias cut after the trim.
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cobquad import decks, iq_measure, iq_search, waveform  # noqa: E402

# 50 steps a cycle at 4 GHz
TIME_STEP = 5e-12
# end of the transient, beyond any run; the search stops it long before
TRANSIENT_STOP = 2e-6
# the band that puts 4.0 GHz nearest the middle of the tuning window at each
# corner on the oscillator's tuning curves, at the window's middle
BANDS = {"tt": 6, "ss": 1, "ff": 11}
VTUNE = 0.9
# phase windows of 8 cycles; a phase is settled when two windows in a row agree
PHASE_WINDOW = 2e-9
PHASE_STABLE_DEG = 0.02
START_UP = 8e-9
PHASE_CHECKS = 20
# decisions: the detector's output settles within a few ns of a code change
# (oscillator about 2 ns, output pole about 1 ns), but its RC average takes
# (RL + RA) CA, about 12 ns a time constant, and the RTL waits 512 ns. The
# bench sets each average to where no current flows into it, output +
# RL/RA (output - average), and measures what the current still left implies.
TRIAL_SETTLE = 5e-9
# means over four whole periods of the oscillator
MEAN_PERIODS = 4
# RL/RA: 28 um of res_high_po_1p41 against 20 um of res_high_po_0p35; an
# error here costs only more settings
LOAD_SHARE = 0.35
SETTLED_TOLERANCE = 0.25e-3
FORCE_TIME = 0.2e-9
# two output-pole time constants after a setting
FORCE_WAIT = 2e-9
FORCE_REPEATS = 6
# the comparator's first stage settles with a time constant of about 8 ns: a
# level is final once that node moves away from its switching level, all but
# stops, or at its rate over FIRST_STAGE_POLE stays SWITCH_MARGIN clear of that
# level (read at the output's toggles; before the first, MIRROR_MARGIN from
# the mirror's diode node)
COMPARATOR_STEP = 1e-9
COMPARATOR_STEADY = 0.5e-3
FIRST_STAGE_POLE = 20e-9
SWITCH_MARGIN = 20e-3
MIRROR_MARGIN = 100e-3
# a level still unresolved this long after the averages settle sits within a
# hair of the trip point: take it from the first stage's heading, and count it.
# Wait 100 ns, not 20: at about 3.5 mV a code a trial can settle within a
# mV of the trip, where the first stage still drifts after 20 ns; its heading
# then called one level wrong (tt, sample 4), which the wait resolves
COMPARATOR_LIMIT = 100e-9
DECISION_CHECKS = 200
# comparator level read as a clean logic level within 10% of a rail
RAIL_SHARE = 0.1
# series resistance in each line of port A per ps of delay: 275 ohm gave
# 4.19 ps against the port's input capacitance (tt)
OHMS_PER_PS = 65.6
SAVED = ("v(clk_i_p) v(clk_i_n) v(clk_q_p) v(clk_q_n) v(xqed.output_p) v(xqed.output_n) "
         "v(xqed.average_p) v(xqed.average_n) v(xqed.first) v(xqed.mirror) v(qed_out)")
SKEW_SAVED = " v(xqed.a_p) v(xqed.a_n) v(xqed.a_skew_p) v(xqed.a_skew_n)"
OUTPUTS = ["v(clk_i_p)", "v(clk_i_n)", "v(clk_q_p)", "v(clk_q_n)"]
SKEW_NODES = ["v(xqed.a_p)", "v(xqed.a_n)", "v(xqed.a_skew_p)", "v(xqed.a_skew_n)"]
MARK = "iq_bench_ready"
FAILURES = ("error", "aborted", "timestep too small", "singular matrix", "no such")


def trim_levels(code):
    """Levels of t0 up for a trim code; a code out of range raises."""
    if not 0 <= code <= iq_search.TOP_CODE:
        raise iq_search.SearchError(f"trim code {code} is out of range")
    return [code >> k & 1 for k in range(iq_search.BITS)]


def skewed_detector(cells, ohms):
    """The detector's cell with a series resistance in each line of port A."""
    lines = cells.splitlines()
    found = 0
    for index, line in enumerate(lines):
        words = line.split()
        if words[:2] in (["XC_a_p", "a_p"], ["XC_a_n", "a_n"]):
            side = words[1][-1]
            words[1] = f"a_skew_{side}"
            lines[index] = (f"Rport_skew_{side} a_{side} a_skew_{side} {ohms:.3f}\n"
                            + " ".join(words))
            found += 1
    if found != 2:
        raise decks.SimulationError(f"port A's coupling capacitors found {found} times, not 2")
    return "\n".join(lines) + "\n"


def forced_detector(cells):
    """The detector's cell with switches that set its averages from three more ports."""
    lines = cells.splitlines()
    heads = [index for index, line in enumerate(lines)
             if line.lower().split()[:2] == [".subckt", "qed"]]
    if len(heads) != 1 or not any(line.split()[:1] == ["XCA_p"] for line in lines):
        raise decks.SimulationError("the detector's cell or its averages were not found")
    head = heads[0]
    lines[head] += " force_p force_n force_on"
    lines[head + 1:head + 1] = [
        "* bench fixture: sets the averages to their settled values",
        "Sforce_p average_p force_p force_on vss iq_force_switch",
        "Sforce_n average_n force_n force_on vss iq_force_switch",
    ]
    return "\n".join(lines) + "\n"


def deck(setting, band, port_skew_ps, detector_off):
    vdd = setting.vdd
    common = vdd / 2
    bits = "\n".join(f"Vb{k} b{k} 0 {vdd if band >> k & 1 else 0}" for k in range(4))
    trims = "\n".join(f"Vt{k} t{k} 0 {vdd if level else 0}"
                      for k, level in enumerate(trim_levels(iq_search.CODE_BEFORE_TRIM)))
    setting.cells = forced_detector(setting.cells)
    if port_skew_ps > 0:
        setting.cells = skewed_detector(setting.cells, OHMS_PER_PS * port_skew_ps)
    switch = ""
    if detector_off:
        switch = f"""* detector's bias cut after the trim
Sdetector_off ib_qed 0 detector_off 0 detector_switch
Vdetector_off detector_off 0 0
.model detector_switch sw vt={vdd / 2} vh=0.1 ron=1 roff=1e12
"""
    return f"""cobquad iq: oscillator at band {band}, buffers, loads and detector
{setting.preamble(parents=("qvco",))}
* receiving diode of an unused bias output
.subckt iq_receiver pin vss
XMd pin pin vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Cw pin vss 20f
.ends iq_receiver
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Vtune vtune 0 {VTUNE}
Xbias vdd 0 ib_vco_i ib_vco_q ib_phase_i ib_phase_q ib_tap_i ib_tap_q ib_div ib_sspd
+ ib_pulser ib_fll ib_qed vswing vpre_low vpre_mid vpre_high bias
Xreceiver_div ib_div 0 iq_receiver
Xreceiver_sspd ib_sspd 0 iq_receiver
Xreceiver_pulser ib_pulser 0 iq_receiver
Xreceiver_fll ib_fll 0 iq_receiver
* band, trim at the code before trim, swap low
{bits}
{trims}
Vswap swap 0 0
Xvco vdd 0 vtune b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 t6 t7 ib_vco_i ib_vco_q ip in qp qn qvco
Xphase_i vdd 0 ip in clk_i_p clk_i_n ib_phase_i vswing phase_buf
Xphase_q vdd 0 qp qn clk_q_p clk_q_n ib_phase_q vswing phase_buf
Xtap_i vdd 0 ip in tap_i_p tap_i_n ib_tap_i vswing tap_buf
Xtap_q vdd 0 qp qn tap_q_p tap_q_n ib_tap_q vswing tap_buf
* sampler and divider inputs
Ctap_i_p tap_i_p 0 40f
Ctap_i_n tap_i_n 0 40f
Ctap_q_p tap_q_p 0 40f
Ctap_q_n tap_q_n 0 40f
Xload_i clk_i_p clk_i_n vload 0 serializer_load
Xload_q clk_q_p clk_q_n vload 0 serializer_load
Xqed vdd 0 clk_i_p clk_i_n clk_q_p clk_q_n swap ib_qed qed_out force_p force_n force_on qed
* fixture that sets the detector's averages, closed 0.2 ns at a time
Vforce_p force_p 0 {common}
Vforce_n force_n 0 {common}
Vforce_on force_on 0 0
.model iq_force_switch sw vt={vdd / 2} vh=0.1 ron=10 roff=1e12
* logic input on the comparator
Cqed_out qed_out 0 5f
{switch}* wire loads between blocks, as in the top level
Cw_ip ip 0 8f
Cw_in in 0 8f
Cw_qp qp 0 8f
Cw_qn qn 0 8f
Cw_tap_i_p tap_i_p 0 10f
Cw_tap_i_n tap_i_n 0 10f
Cw_tap_q_p tap_q_p 0 10f
Cw_tap_q_n tap_q_n 0 10f
Cw_vswing vswing 0 20f
Cw_vtune vtune 0 15f
* start-up kick of 1 pC into the I tank, near full swing at once; unlike an
* .ic across the coil it leaves no charge on the buffers' coupling capacitors,
* whose decay kept I/Q moving for some 20 ns more
Ikick in ip pulse(0 20m 50p 10p 10p 40p 1)
.options method=trap klu
.end
"""


class Session:
    """ngspice in pipe mode on one deck: commands in, printed values out."""

    def __init__(self, deck_path, folder):
        self.folder = Path(folder)
        self.log = open(self.folder / "iq.log", "w")
        self.commands = open(self.folder / "iq.commands", "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", deck_path.name], cwd=self.folder, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)

    def send(self, *commands):
        """Run commands; return what they printed. Any ngspice failure raises."""
        for command in commands:
            self.commands.write(command + "\n")
            self.process.stdin.write(command + "\n")
        self.process.stdin.write(f"echo {MARK}\n")
        self.process.stdin.flush()
        printed = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise decks.SimulationError(f"ngspice ended; see {self.folder / 'iq.log'}")
            self.log.write(line)
            text = line.strip()
            if text == MARK:
                return printed
            lowered = text.lower()
            if any(word in lowered for word in FAILURES):
                self.log.flush()
                raise decks.SimulationError(f"ngspice reported '{text}'; see "
                                            f"{self.folder / 'iq.log'}")
            printed.append(text)

    def values(self, *commands):
        """Scalars that `print` shows as 'name = value'."""
        found = {}
        for line in self.send(*commands):
            name, equals, rest = line.partition("=")
            words = rest.split()
            if equals and words and " " not in name.strip():
                try:
                    found[name.strip()] = float(words[0])
                except ValueError:
                    pass
        return found

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.flush()
        self.process.wait(timeout=60)
        self.log.close()
        self.commands.close()
        if self.process.returncode != 0:
            raise decks.SimulationError(f"ngspice exited with {self.process.returncode}")


class Bench:
    """One transient, advanced from stop to stop, with the trim and swap sources."""

    def __init__(self, session, vdd, saved):
        self.session = session
        self.vdd = vdd
        self.saved = saved
        self.now = 0.0
        self.started = False
        self.sources = {f"vt{k}": vdd if level else 0.0
                        for k, level in enumerate(trim_levels(iq_search.CODE_BEFORE_TRIM))}
        self.sources["vswap"] = 0.0
        self.period = None
        self.switch_read = None
        self.search_start = 0.0
        self.mirror = None

    def run_to(self, time):
        run = "resume" if self.started else f"tran {TIME_STEP:.4e} {TRANSIENT_STOP:.4e} 0 {TIME_STEP:.4e}"
        if time >= TRANSIENT_STOP:
            raise decks.SimulationError("the run outgrew its transient")
        # compare against the stop time as sent: rounded to fewer digits, it
        # let ngspice stop a few fs short of the unrounded time
        stop = f"{time:.9e}"
        time = float(stop)
        found = self.session.values("delete all", f"stop when time > {stop}", run,
                                    "let last = length(time) - 1", "let now = time[last]",
                                    "print now")
        self.started = True
        if "now" not in found or found["now"] < time:
            raise decks.SimulationError(f"the transient stopped short of {time:.6e} s")
        self.now = found["now"]

    def advance(self, duration):
        self.run_to(self.now + duration)

    def hold(self, code, swapped):
        """Set the trim code and swap; True when anything changed."""
        wanted = {f"vt{k}": self.vdd if level else 0.0
                  for k, level in enumerate(trim_levels(code))}
        wanted["vswap"] = self.vdd if swapped else 0.0
        changes = [f"alter {name} dc = {level}" for name, level in wanted.items()
                   if self.sources[name] != level]
        if changes:
            self.session.send(*changes)
            self.sources.update(wanted)
        return bool(changes)

    def set_source(self, name, level):
        self.session.send(f"alter {name} dc = {level}")

    def table(self, names):
        path = self.session.folder / "iq.txt"
        self.session.send("set wr_singlescale", "set wr_vecnames",
                          f"wrdata {path.name} {' '.join(names)}")
        return waveform.read_wrdata(path, names)

    def phase(self, stop=None):
        """I/Q figures over the phase window that ends at stop (default now)."""
        stop = self.now if stop is None else stop
        table = self.table(OUTPUTS)
        return window(table, stop - PHASE_WINDOW, stop)

    def settle_phase(self, what):
        """Advance until two phase windows in a row agree; the last window's figures."""
        for _ in range(PHASE_CHECKS):
            self.advance(PHASE_WINDOW)
            table = self.table(OUTPUTS)
            before = window(table, self.now - 2 * PHASE_WINDOW, self.now - PHASE_WINDOW)
            last = window(table, self.now - PHASE_WINDOW, self.now)
            if abs(last.lag_deg - before.lag_deg) < PHASE_STABLE_DEG:
                return last
        raise decks.SimulationError(f"{what}: the I/Q phase did not settle in "
                                    f"{PHASE_CHECKS} windows")

    def means(self):
        """Means of the detector's outputs and averages over the last MEAN_PERIODS."""
        start, stop = self.now - MEAN_PERIODS * self.period, self.now
        names = [f"{node}_{side}" for node in ("output", "average") for side in "pn"]
        found = self.session.values(
            *(f"meas tran {name} avg v(xqed.{name}) from={start:.6e} to={stop:.6e}"
              for name in names),
            f"print {' '.join(names)}")
        if any(name not in found for name in names):
            raise decks.SimulationError("the detector's means were not measured")
        return found

    def comparator(self):
        """The comparator's output now, and its first stage now and COMPARATOR_STEP before."""
        found = self.session.values(
            f"meas tran first_before find v(xqed.first) at={self.now - COMPARATOR_STEP:.6e}",
            "let last = length(time) - 1",
            "let level_now = v(qed_out)[last]",
            "let first_now = v(xqed.first)[last]",
            "let mirror_now = v(xqed.mirror)[last]",
            "print level_now first_now first_before mirror_now")
        names = ("level_now", "first_now", "first_before", "mirror_now")
        if any(name not in found for name in names):
            raise decks.SimulationError("the comparator's state was not read")
        self.mirror = found["mirror_now"]
        return found["level_now"], found["first_now"], found["first_now"] - found["first_before"]

    def switching_level(self, high):
        """The comparator's first stage at the output's toggles so far, or None.

        Read again only after the level has changed since the last reading.
        """
        if self.switch_read and high == self.switch_read[0]:
            return self.switch_read[1]
        table = self.table(["v(qed_out)", "v(xqed.first)"])
        toggles = np.concatenate([waveform.crossings(table["time"], table["v(qed_out)"],
                                                     self.vdd / 2, edge)
                                  for edge in ("rise", "fall")])
        # toggles of the search only: at start-up the first stage swings too fast
        toggles = toggles[toggles > self.search_start]
        switch = None
        if toggles.size:
            switch = float(np.median(np.interp(toggles, table["time"], table["v(xqed.first)"])))
        self.switch_read = (high, switch)
        return switch

    def switch_point(self, high):
        """The first stage's switching level and the margin to keep from it.

        The output follows the first stage, high above that level. Before the
        first toggle of the search, take the mirror's diode node, where the
        second stage's device at twice the load's size and current switches.
        """
        switch = self.switching_level(high)
        if switch is None:
            return self.mirror, MIRROR_MARGIN
        return switch, SWITCH_MARGIN

    def comparator_final(self, level, first, motion):
        """Whether the comparator's level can no longer change."""
        high = level > self.vdd / 2
        if min(level, self.vdd - level) >= RAIL_SHARE * self.vdd:
            return False
        if (motion >= 0) == high or abs(motion) < COMPARATOR_STEADY:
            return True
        switch, margin = self.switch_point(high)
        final = first + motion * FIRST_STAGE_POLE / COMPARATOR_STEP
        return ((first > switch) == high and (final > switch) == high
                and abs(final - switch) > margin)

    def force(self, found):
        """Set each average to where no current would flow into it."""
        target = {side: found[f"output_{side}"]
                  + LOAD_SHARE * (found[f"output_{side}"] - found[f"average_{side}"])
                  for side in "pn"}
        self.session.send(f"alter vforce_p dc = {target['p']:.9f}",
                          f"alter vforce_n dc = {target['n']:.9f}",
                          f"alter vforce_on dc = {self.vdd}")
        self.advance(FORCE_TIME)
        self.session.send("alter vforce_on dc = 0")
        self.advance(FORCE_WAIT)

    def decide(self, code, swapped, record):
        """The comparator's level for a trial, once it is final.

        The RTL holds a trial for 512 ns, by which the RC average and the
        comparator have settled. The bench sets the averages to the values at
        which no current flows into them, after which each moves
        monotonically by what the current into it still implies (left). The
        level is final when the average moves away from the comparator's trip
        point or has less than SETTLED_TOLERANCE left, and the comparator's
        first stage, whose output rises with the level, does the same.
        """
        begin = self.now
        if self.hold(code, swapped):
            self.advance(TRIAL_SETTLE)
        forces = 0
        settled_at = None
        resolved = True
        for _ in range(DECISION_CHECKS):
            found = self.means()
            drive = {side: found[f"output_{side}"] - found[f"average_{side}"] for side in "pn"}
            left = (1 + LOAD_SHARE) * (drive["p"] - drive["n"])
            if forces:
                level, first, motion = self.comparator()
                high = level > self.vdd / 2
                averaged, margin = iq_search.decision_settled(high, 0.0, left,
                                                              SETTLED_TOLERANCE)
                if averaged and self.comparator_final(level, first, motion):
                    break
                # an average still creeping toward the trip point after every
                # setting is treated as settled, so the limit below can decide it
                creeping = forces >= FORCE_REPEATS
                settled_at = (settled_at or self.now) if averaged or creeping else None
                if settled_at and self.now - settled_at >= COMPARATOR_LIMIT:
                    switch, _ = self.switch_point(high)
                    final = first + motion * FIRST_STAGE_POLE / COMPARATOR_STEP
                    high = final > switch
                    resolved = False
                    break
            if not forces or (not averaged and forces < FORCE_REPEATS):
                self.force(found)
                forces += 1
            else:
                self.advance(COMPARATOR_STEP)
        else:
            raise decks.SimulationError(f"code {code}, swap {int(swapped)}: no final level in "
                                        f"{DECISION_CHECKS} checks")
        record.append({"code": code, "swapped": swapped, "level": int(high),
                       "settled_mv": 1e3 * (found["average_p"] - found["average_n"]),
                       "left_mv": 1e3 * left, "margin_mv": 1e3 * margin, "forces": forces,
                       "comparator_v": level, "resolved": resolved,
                       "first_mv_per_ns": 1e3 * motion / (COMPARATOR_STEP * 1e9),
                       "trial_ns": 1e9 * (self.now - begin)})
        return int(high)


def window(table, start, stop):
    t = table["time"]
    i = table["v(clk_i_p)"] - table["v(clk_i_n)"]
    q = table["v(clk_q_p)"] - table["v(clk_q_n)"]
    try:
        return iq_measure.quadrature(t, i, q, start, stop)
    except waveform.WaveformError as error:
        raise decks.SimulationError(f"phase buffers' outputs: {error}") from None


def parameter(name, given):
    """A review parameter from the command line or from signoff's --at."""
    if given is not None:
        return given
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        return 0.0
    try:
        return float(text)
    except ValueError:
        raise decks.SimulationError(f"{name} = {text!r} is not a number") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner, when run outside signoff")
    parser.add_argument("--folder", help="run folder, when run outside signoff")
    parser.add_argument("--port-skew-ps", type=float, help="delay on the detector's port A")
    parser.add_argument("--detector-off", type=float, help="1: measure again with it off")
    arguments = parser.parse_args()
    setting = decks.Setting(arguments.corner, arguments.folder)
    if setting.corner not in BANDS:
        raise decks.SimulationError(f"no band chosen for corner {setting.corner}")
    band = BANDS[setting.corner]
    port_skew_ps = parameter("port_skew_ps", arguments.port_skew_ps)
    detector_off = parameter("detector_off", arguments.detector_off) > 0
    print(f"iq bench: schematic at {setting.corner}, band {band}, vtune {VTUNE} V, "
          f"port skew {port_skew_ps:g} ps, detector off check {int(detector_off)}")

    path = setting.folder / "iq.sp"
    path.write_text(deck(setting, band, port_skew_ps, detector_off))
    session = Session(path, setting.folder)
    saved = SAVED + (SKEW_SAVED if port_skew_ps > 0 else "")
    session.send("set num_threads=1", "set numdgt=10", f"save {saved}")
    bench = Bench(session, setting.vdd, saved)

    # before trim: code 128, swap low
    bench.run_to(START_UP)
    raw = bench.settle_phase("start-up")
    bench.period = raw.period_s
    raw_end = bench.now

    # two-pass search
    bench.search_start = bench.now
    record = []
    result = iq_search.two_pass_search(lambda code, swapped: bench.decide(code, swapped, record))

    # trimmed, detector on
    bench.hold(result.code, False)
    bench.advance(TRIAL_SETTLE)
    trimmed = bench.settle_phase("after trim")
    skew = None
    if port_skew_ps > 0:
        table = bench.table(SKEW_NODES)
        try:
            skew = iq_measure.delay(
                table["time"], table["v(xqed.a_p)"] - table["v(xqed.a_n)"],
                table["v(xqed.a_skew_p)"] - table["v(xqed.a_skew_n)"],
                bench.now - PHASE_WINDOW, bench.now)
        except waveform.WaveformError as error:
            raise decks.SimulationError(f"port A: {error}") from None
    off = None
    if detector_off:
        bench.set_source("vdetector_off", setting.vdd)
        bench.advance(TRIAL_SETTLE)
        off = bench.settle_phase("detector off")
    session.close()

    print(f"raw window ends at {1e9 * raw_end:.2f} ns; run ends at {1e9 * bench.now:.2f} ns")
    crossed = False
    unresolved = 0
    lows = [entry["settled_mv"] for entry in record if not entry["level"]]
    highs = [entry["settled_mv"] for entry in record if entry["level"]]
    for trial in result.trials:
        entry = record.pop(0)
        if (entry["code"], entry["swapped"]) != (trial.code, trial.swapped):
            raise decks.SimulationError("decisions out of step with the search")
        name = f"{'second' if trial.swapped else 'first'}_trial{trial.stage}"
        print(f"{name}_code = {trial.code}")
        print(f"{name}_level = {trial.level}")
        print(f"{name}_settled_mv = {entry['settled_mv']:.3f}")
        print(f"{name}_left_mv = {entry['left_mv']:.3f}")
        print(f"{name}_margin_mv = {entry['margin_mv']:.3f}")
        print(f"{name}_forces = {entry['forces']}")
        print(f"{name}_comparator_v = {entry['comparator_v']:.3f}")
        print(f"{name}_first_mv_per_ns = {entry['first_mv_per_ns']:.3f}")
        print(f"{name}_ns = {entry['trial_ns']:.1f}")
        print(f"{name}_resolved = {int(entry['resolved'])}")
        unresolved += not entry["resolved"]
    # one comparator decides every trial, so its trip lies between the levels
    if lows and highs:
        print(f"trip_above_mv = {max(lows):.3f}")
        print(f"trip_below_mv = {min(highs):.3f}")
        crossed = max(lows) > min(highs)
    print(f"unresolved_decisions = {unresolved}")
    print(f"frequency_ghz = {trimmed.frequency_hz / 1e9:.4f}")
    print(f"iq_raw_deg = {raw.error_deg:.3f}")
    print(f"iq_raw_falling_deg = {raw.falling_error_deg:.3f}")
    print(f"trim_first = {result.first}")
    print(f"trim_second = {result.second}")
    print(f"trim_code = {result.code}")
    print(f"trim_limit = {int(result.at_limit)}")
    print(f"trim_passes_at_limit = {result.passes_at_limit}")
    print(f"iq_trimmed_deg = {trimmed.error_deg:.3f}")
    print(f"iq_trimmed_falling_deg = {trimmed.falling_error_deg:.3f}")
    print(f"iq_err_deg = {abs(trimmed.worst_error_deg):.3f}")
    print(f"duty_i_pct = {trimmed.duty_i_pct:.3f}")
    print(f"duty_q_pct = {trimmed.duty_q_pct:.3f}")
    print(f"duty_min_pct = {trimmed.duty_min_pct:.3f}")
    print(f"duty_max_pct = {trimmed.duty_max_pct:.3f}")
    if skew is not None:
        print(f"port_skew_measured_ps = {skew * 1e12:.3f}")
    if off is not None:
        print(f"iq_detector_off_deg = {off.error_deg:.3f}")
        print(f"detector_off_move_deg = {off.error_deg - trimmed.error_deg:.3f}")
    if crossed:
        raise decks.SimulationError("a low decision's average lies above a high one's")
    usage = os.times()
    print(f"cpu_minutes = {(usage.children_user + usage.children_system + usage.user + usage.system) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (decks.SimulationError, iq_search.SearchError) as error:
        print(f"iq bench failed: {error}", file=sys.stderr)
        sys.exit(1)
