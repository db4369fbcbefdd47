"""Writes the loop model's test parameter sets, tests/cases/model_{tt,ss,ff}.json.

Run from the repository's root: python3 tests/cases/model_cases.py
"""

import json
from pathlib import Path

HERE = Path(__file__).resolve().parent
VOLTS = [0.3, 0.6, 0.9, 1.2, 1.5]

# band frequency at 0.9 V, tt: bands 4, 6, 7 and 8 from the loop bench's band
# search, bands 0 and 15 read from the vco bench's tuning plot
ANCHORS_GHZ = {0: 4.280, 4: 4.0953, 6: 4.0188, 7: 3.9824, 8: 3.9416, 15: 3.722}
# curve shape about 0.9 V, bands 0 and 15 read from the same plot; flat below 0.6 V
SHAPE_BAND_0 = [0.105, 0.090, 0.0, -0.110, -0.175]
SHAPE_BAND_15 = [0.075, 0.068, 0.0, -0.082, -0.124]

# the vco bench's range at each corner against tt's
FREQUENCY_SCALE = {"tt": 1.0, "ss": 0.957, "ff": 1.042}

CORNERS = {
    "tt": {
        "detector_gain_a_per_rad": 2.95e-6, "pump_width_s": 1.016e-9,
        "r1_ohm": 6.80e3, "c1_f": 40.0e-12, "c2_f": 0.50e-12, "r3_ohm": 1.0e3, "c3_f": 0.20e-12,
        "dead_zone_up_deg": 192.5, "dead_zone_dn_deg": 190.9,
        "flag_up_deg": 106.0, "flag_dn_deg": 89.9, "gain_code": 0,
    },
    "ss": {
        "detector_gain_a_per_rad": 1.92e-6, "pump_width_s": 1.02e-9,
        "r1_ohm": 7.90e3, "c1_f": 44.7e-12, "c2_f": 0.56e-12, "r3_ohm": 1.162e3, "c3_f": 0.2235e-12,
        "dead_zone_up_deg": 196.2, "dead_zone_dn_deg": 197.0,
        "flag_up_deg": 112.7, "flag_dn_deg": 92.0, "gain_code": 1,
    },
    "ff": {
        "detector_gain_a_per_rad": 4.03e-6, "pump_width_s": 0.94e-9,
        "r1_ohm": 5.86e3, "c1_f": 35.5e-12, "c2_f": 0.44e-12, "r3_ohm": 0.862e3, "c3_f": 0.1775e-12,
        "dead_zone_up_deg": 189.2, "dead_zone_dn_deg": 190.0,
        "flag_up_deg": 102.8, "flag_dn_deg": 88.0, "gain_code": 1,
    },
}


def band_at_mid(band):
    known = sorted(ANCHORS_GHZ)
    for low, high in zip(known[:-1], known[1:]):
        if low <= band <= high:
            share = (band - low) / (high - low)
            return ANCHORS_GHZ[low] + share * (ANCHORS_GHZ[high] - ANCHORS_GHZ[low])
    raise ValueError(f"band {band} outside 0 to 15")


def curve(band, scale):
    share = band / 15.0
    points = []
    for volts, offset_0, offset_15 in zip(VOLTS, SHAPE_BAND_0, SHAPE_BAND_15):
        ghz = band_at_mid(band) + offset_0 + share * (offset_15 - offset_0)
        points.append([volts, round(ghz * scale * 1e9, -3)])
    return points


def parameters(corner):
    figures = dict(CORNERS[corner])
    gain_code = figures.pop("gain_code")
    scale = FREQUENCY_SCALE[corner]
    data = {
        "corner": corner,
        "tuning_curves": {str(band): curve(band, scale) for band in range(16)},
        "tuning_time_constant_s": 8e-9,
        "varactor_capacitance_f": 1.70e-12,
        "detector_offset_a": 0.3e-6,
        "sample_delay_s": 0.34e-9,
        "pump_delay_s": 0.17e-9,
        "fll_source_a": 200e-6,
        "fll_sink_a": 200e-6,
        "preset_v": [0.6, 0.9, 1.2],
        "window_v": [0.35, 1.35],
        "iq_raw_deg": 3.0,
        "iq_trim_step_deg": 0.51,
        "iq_detector_offset_deg": 4.8,
        "source": "schematic",
        "run": ("test set written by tests/cases/model_cases.py from the first loop's figures "
                "(cobquad architecture, The first loop against the plan) and the schematic "
                "runs of 2026-12-20 (vco, pfd, spur and loop benches); not a bench's output"),
        "extra": {
            "gain_code": gain_code,
            "assumed": ("tuning curves from plots and a band search, unsettled; R3 and C3 scaled "
                        "with R1 and C1; the tuning lag, detector offset, flag_dn at ss and ff, "
                        "passed charges and the quadrature figures assumed; sample and pump "
                        "delays from the tt spur run at every corner"),
        },
    }
    data.update(figures)
    period_share = figures["dead_zone_up_deg"] / 360.0
    # UP passes from its sample to its end, near half a period of the pump's current
    data["passed_charge_up_c"] = round(data["fll_sink_a"] * 8e-9 * period_share, 16)
    data["passed_charge_dn_c"] = 20e-15
    return data


def main():
    for corner in CORNERS:
        path = HERE / f"model_{corner}.json"
        path.write_text(json.dumps(parameters(corner), indent=1, sort_keys=True) + "\n")
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
