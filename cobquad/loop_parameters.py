"""Block figures that the loop model runs on, measured at one corner.

The model bench measures them on transistors at its corner and writes them
as JSON beside its run. The files under cobquad/parameters/ are generated
from such runs by `make model-parameters` (cobquad.block_measure record) for
the logic bench, which has no corner of its own, and by `make
crossing-parameters` for the points beyond the corners that the reference-range
test reads.
"""

import json
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

PARAMETER_FOLDER = Path(__file__).resolve().parent / "parameters"
GAIN_SCALES = (0.64, 0.82, 1.0, 1.18)
# preset ladder taps as shares of the supply: low, mid (band search and rest)
# and high; 0.6, 0.75 and 1.05 V at 1.8 V
PRESET_SHARES = (4 / 12, 5 / 12, 7 / 12)
# the band's gain is counted at the mid and high presets, 4096 reference
# cycles each, 64 f / f_ref counts a window: 2048 at lock
GAIN_WINDOW = 4096
GAIN_TARGET_COUNT = GAIN_WINDOW * 32 // 64
# the code brings the gain times its scale nearest 195 MHz/V over the 0.3 V
# between the presets at 1.8 V: 29.95 counts at 125 MHz. The nearest scale
# changes at 32.9 and 41.0 counts; the logic compares whole counts. It stops
# at code 2: differences under 28 come from a hot tank at full swing, where
# the detector's gain is high too and code 3 passes 6 MHz.
GAIN_TARGET_HZ_PER_V = 195e6
GAIN_COUNT_EDGES = (32.5, 41.5)
# code 2 drops to 1 when the lock point lies under this share of the way from
# the mid preset to the high one: the curve runs steeper there than the
# counts between the presets read, most at a hot tank
LOW_LOCK_SHARE = 0.5


def preset_levels(vdd):
    """The preset ladder's low, mid and high levels at a supply."""
    return tuple(share * vdd for share in PRESET_SHARES)


def window_count(frequency_hz, reference_hz):
    """The logic's count of a band running at frequency_hz over one gain window."""
    return GAIN_WINDOW / 64.0 * frequency_hz / reference_hz


def gain_code_for(count_mid, count_high):
    """The sampling pump's gain code that the sequencer chooses from a band's counts
    at the mid and high presets."""
    difference = abs(count_mid - count_high)
    code = 0
    for step, edge in zip((2, 1), GAIN_COUNT_EDGES):
        if difference < edge:
            code = step
            break
    # the bands fall as vtune rises, so the mid count's excess over the target
    # is the lock point's distance towards the high preset
    if code == 2 and count_mid - GAIN_TARGET_COUNT < LOW_LOCK_SHARE * difference:
        code = 1
    return code


def gain_code_at(frequency_mid_hz, frequency_high_hz, reference_hz):
    """The gain code of a band's frequencies at the mid and high presets, counted exactly."""
    return gain_code_for(window_count(frequency_mid_hz, reference_hz),
                         window_count(frequency_high_hz, reference_hz))


@dataclass
class LoopParameters:
    corner: str

    # oscillator: settled tuning curves, {band: [[vtune V, frequency Hz], ...]}
    tuning_curves: dict
    # time constant of the frequency's response to a vtune step
    tuning_time_constant_s: float
    # varactors' capacitance on vtune, beside C3
    varactor_capacitance_f: float

    # sampling detector and pump: peak current of the sine characteristic
    # at the middle gain code (gain code 2), and its static offset at lock
    detector_gain_a_per_rad: float
    detector_offset_a: float
    pump_width_s: float
    # reference edge at the pad to the effective sampling instant
    sample_delay_s: float

    # frequency pump and dead-zone PFD
    fll_source_a: float
    fll_sink_a: float
    dead_zone_up_deg: float
    dead_zone_dn_deg: float
    passed_charge_up_c: float       # charge one UP pulse passes just past its threshold
    passed_charge_dn_c: float       # charge one DN pulse passes just past its threshold
    flag_up_deg: float
    flag_dn_deg: float

    # filter as built
    r1_ohm: float
    c1_f: float
    c2_f: float
    r3_ohm: float
    c3_f: float
    preset_v: tuple                 # low, mid, high
    window_v: tuple                 # usable tuning window, low and high

    # quadrature: error at the centre trim code, 128, and the step a code of the
    # trim (tt's figure; the recorded files carry each corner's)
    iq_raw_deg: float = 0.0
    iq_trim_step_deg: float = 0.33
    iq_detector_offset_deg: float = 0.0

    # sampling instant to the start of the pump pulse, and the PFD's reset
    # delay, which is how long a guarded pass lasts
    pump_delay_s: float = 0.0
    pfd_reset_delay_s: float = 0.5e-9
    # vc beyond which the pumps deliver no current, low and high
    pump_compliance_v: tuple = (0.2, 1.6)
    # a preset's ladder tap and gate as one resistance into vc, fitted to the filter's
    # settling on transistors; 0 holds vc at the preset at once
    preset_source_ohm: float = 0.0
    # frequency pump's sink against vc as (vc, share of its current at 0.9 V),
    # as measured; below the floor the share turns negative. Empty: a flat sink.
    fll_sink_curve: tuple = ()
    # gain code: scale against the middle code, as measured; codes not here take the design's
    measured_gain_scales: dict = field(default_factory=dict)
    # gain code: the pump's static offset at lock, as measured; codes not here take
    # detector_offset_a
    measured_offsets_a: dict = field(default_factory=dict)

    # where the figures came from
    source: str = "schematic"
    run: str = ""
    extra: dict = field(default_factory=dict)

    def gain_scale(self, code):
        return self.measured_gain_scales.get(code, GAIN_SCALES[code])

    def offset_a(self, code):
        return self.measured_offsets_a.get(code, self.detector_offset_a)

    def to_json(self):
        return json.dumps(asdict(self), indent=1, sort_keys=True)

    @classmethod
    def from_json(cls, text):
        data = json.loads(text)
        names = {item.name for item in fields(cls)}
        unknown = set(data) - names
        if unknown:
            raise ValueError(f"unknown loop parameters: {sorted(unknown)}")
        data["tuning_curves"] = {int(band): curve for band, curve in data["tuning_curves"].items()}
        data["measured_gain_scales"] = {
            int(code): scale for code, scale in data.get("measured_gain_scales", {}).items()}
        data["measured_offsets_a"] = {
            int(code): value for code, value in data.get("measured_offsets_a", {}).items()}
        data["preset_v"] = tuple(data["preset_v"])
        data["window_v"] = tuple(data["window_v"])
        data["fll_sink_curve"] = tuple(tuple(point) for point in data.get("fll_sink_curve", ()))
        return cls(**data)

    @classmethod
    def for_corner(cls, corner):
        """The recorded parameters of one corner, for benches without a corner."""
        path = PARAMETER_FOLDER / f"{corner}.json"
        if not path.exists():
            raise FileNotFoundError(f"no recorded loop parameters for corner {corner} ({path})")
        return cls.from_json(path.read_text())
