"""The whole cell on transistors from preset codes: the loop deck, and the probe
run that reads the loaded oscillator with the sampler switching and its pump off."""

import numpy as np

from cobquad import decks, iq_search, waveform

REFERENCE_PERIOD = 8e-9
DIVISION = 32
TARGET_HZ = DIVISION / REFERENCE_PERIOD
# earliest first edge: the varactors' draw on vtune at start-up has relaxed into C1
START = 48e-9
PROBE_EDGE = START + 4e-9
PROBE_CYCLES = 2
# the divider's release before the first edge that puts div32's rise near it
PROBE_LEAD = 0.7e-9
EDGE = 0.3e-9
# 25 steps a cycle: a run at 5 ps gave the same phase response within 0.5 deg
# for half the CPU time; the trapezoidal rule lowers every frequency by 0.33%
# at this step, in the tuning runs as in the loop, and the loop absorbs it
TIME_STEP = 10e-12


def levels(bits, names, vdd):
    """Voltage sources that hold logic inputs at preset levels."""
    return "\n".join(
        f"V{name} {name} 0 {vdd if bit else 0}" for name, bit in zip(names, bits)
    )


def band_bits(code):
    return [(code >> index) & 1 for index in range(4)]


TRIM_NAMES = [f"t{index}" for index in range(iq_search.BITS)]


def trim_bits(code=iq_search.CODE_BEFORE_TRIM):
    """Trim pins t0 up, at the code before trim unless given."""
    return [(code >> index) & 1 for index in range(iq_search.BITS)]


# whole loop

SAVED = [
    "v(xdut.tap_i_p)", "v(xdut.tap_i_n)", "v(clk_i_p)", "v(clk_i_n)",
    "v(xdut.sample)", "v(ref_ck)", "v(xdut.div32)", "v(xdut.up)", "v(xdut.dn)",
    "v(xdut.vtune)", "v(xdut.vc)", "v(xdut.xlpf.zero)", "v(xdut.xsspd.hp)",
    "v(xdut.xsspd.hn)", "v(xdut.ip)", "v(xdut.in)", "i(vdd)",
]


def reference_source(edges, vdd):
    """PWL of a 50% square wave whose rising edges cross mid-level at `edges`."""
    points = [(0.0, 0.0)]
    for edge in edges:
        rise = edge - EDGE / 2
        fall = rise + REFERENCE_PERIOD / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    body = " ".join(f"{time * 1e9:.5f}n {level:g}" for time, level in points)
    return f"Vsource ref_source 0 pwl({body})"


def loop_deck(setting, tune_result, edges, release, stop, data, sampling=True,
              time_step=TIME_STEP):
    vdd = setting.vdd
    gain = tune_result["gain_code"]
    common = tune_result["tank_common"]
    vtune = tune_result["vtune"]
    logic = levels(
        band_bits(tune_result["band"])
        + trim_bits()
        + [gain & 1, gain >> 1, 0, 0, 0, 1, int(sampling), 0, 1, 0, 0],
        ["b0", "b1", "b2", "b3"] + TRIM_NAMES + ["gain0", "gain1",
         "hold_low", "hold_mid", "hold_high", "fll_en", "sample_en", "bypass", "guard",
         "clear", "swap"],
        vdd,
    )
    return f"""cobquad closed loop, first reference edge at {edges[0] * 1e9:.4f} ns
{setting.preamble()}
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
* reference through 50 ohm and the pad, 0.3 ns edges
{reference_source(edges, vdd)}
Rsource ref_source ref 50
Cpad ref 0 0.5p
* logic outputs held at the levels of step 4
{logic}
* divider held in reset until just before the first reference edge
Vreset div_reset 0 pulse({vdd} 0 {release} 0.1n 0.1n 1 2)
Xdut vdd 0 ref clk_i_p clk_i_n clk_q_p clk_q_n b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 t6 t7
+ gain0 gain1 hold_low hold_mid hold_high fll_en sample_en bypass guard clear swap
+ div_reset ref_ck div64 flag activity qed_out cobquad
Xload_i clk_i_p clk_i_n vload 0 serializer_load
Xload_q clk_q_p clk_q_n vload 0 serializer_load
* logic inputs
Cref_ck ref_ck 0 10f
Cdiv64 div64 0 10f
Cflag flag 0 5f
Cactivity activity 0 5f
Cqed qed_out 0 5f
* start near lock, with a kick on the I tank
.ic v(xdut.xlpf.zero)={vtune} v(xdut.vc)={vtune} v(xdut.vtune)={vtune}
.ic v(xdut.ip)={common + 0.1} v(xdut.in)={common - 0.1}
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save {" ".join(SAVED)}
tran {time_step} {stop} 0 {time_step}
wrdata {data} {" ".join(SAVED)}
.endc
.end
"""


def run_loop(setting, tune_result, edges, release, stop, tag, sampling=True,
             time_step=TIME_STEP):
    data = f"{tag}.txt"
    deck = loop_deck(setting, tune_result, edges, release, stop, data, sampling, time_step)
    decks.run(deck, tag, setting.folder)
    return waveform.read_wrdata(setting.folder / data, SAVED)


def output_rises(table):
    return waveform.crossings(table["time"], table["v(clk_i_p)"] - table["v(clk_i_n)"], 0.0, "rise")


def probe_state(probe):
    """Frequency error of the output with the sampler running and its pump
    off, and vc and C1 over the same cycles."""
    time = probe["time"]
    rises = output_rises(probe)
    rises = rises[rises > PROBE_EDGE + REFERENCE_PERIOD]
    if len(rises) < DIVISION:
        raise decks.SimulationError("the loaded oscillator does not run after the first edge")
    offset = (len(rises) - 1) / (rises[-1] - rises[0]) / TARGET_HZ - 1
    measured = (time > rises[0]) & (time < rises[-1])
    vc = float(np.mean(probe["v(xdut.vc)"][measured]))
    capacitor = float(np.mean(probe["v(xdut.xlpf.zero)"][measured]))
    tank = probe["v(xdut.ip)"][measured] - probe["v(xdut.in)"][measured]
    common = 0.5 * (probe["v(xdut.ip)"][measured] + probe["v(xdut.in)"][measured])
    return offset, vc, capacitor, 0.5 * float(np.max(tank) - np.min(tank)), float(np.mean(common))


def run_probe(setting, tune_result, time_step):
    """Probe run: reference on, sampling pump off, as the loop stands when step 4 begins.

    Returns the run's table and the divider's release time.
    """
    edges = PROBE_EDGE + REFERENCE_PERIOD * np.arange(PROBE_CYCLES + 1)
    release = PROBE_EDGE - PROBE_LEAD
    table = run_loop(setting, tune_result, edges, release, edges[-1] + 1e-9, "probe",
                     sampling=False, time_step=time_step)
    return table, release


def shifted_curves(curves, ratio):
    """Every band's curve with its frequencies scaled by ratio, the loaded against the block's."""
    if not ratio > 0.0:
        raise ValueError(f"frequency ratio must be positive, got {ratio!r}")
    return {band: [[float(v), float(f) * ratio] for v, f in curve] for band, curve in curves.items()}
