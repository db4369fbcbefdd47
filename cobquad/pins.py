"""Pins between the sequencer and the analog loop, as the cobquad cell has them.

The logic bench runs the RTL against a loop model one step at a time: the
logic's levels go in, and the edges and levels that the analog cell returns
over the step come out. Times are in seconds from the start of the run.
"""

from dataclasses import dataclass
from typing import Optional, Protocol


@dataclass(frozen=True)
class LogicOutputs:
    """Levels that the logic drives into the analog cell.

    The defaults are the levels after reset: band 8, trim at its centre,
    tuning voltage held at the middle preset, both pumps off.
    """

    band: int = 8               # b3..b0, higher code lower frequency
    trim: int = 128             # t7..t0
    gain: int = 2               # gain1..gain0, sampling-pump scale 0.64, 0.82, 1.0, 1.18
    hold_low: bool = False      # vc tied to the low preset, 0.6 V at 1.8 V
    hold_mid: bool = True       # vc tied to the mid preset, 0.75 V at 1.8 V
    hold_high: bool = False     # vc tied to the high preset, 1.05 V at 1.8 V
    fll_en: bool = False        # frequency pump enabled
    sample_en: bool = False     # sampling pump enabled
    bypass: bool = True         # plain PFD, no dead zone
    guard: bool = False         # a pulse past the dead zone resets the PFD and sets the latch
    clear: bool = False         # clears the activity latch
    swap: bool = False          # quadrature detector ports exchanged, one inverted
    div_reset: bool = False     # asynchronous reset of the TSPC dividers


@dataclass(frozen=True)
class AnalogOutputs:
    """What the analog cell returns over one step.

    Edge lists hold the rising (or falling) times inside the step, in
    order. Levels are those at the end of the step; the logic samples them
    on div64, so a change inside the step is seen at its end.
    """

    ref_rises: tuple            # ref_ck rising edges
    div64_rises: tuple          # div64 rising edges
    div64_falls: tuple          # div64 falling edges
    flag: bool                  # 90-degree flag
    activity: bool              # activity latch
    qed_out: bool               # quadrature detector's comparator


class Loop(Protocol):
    """A loop that the logic bench can step.

    `time` is the end of the last step. The reference is a square wave at
    `frequency_hz`, or absent (None); set_reference changes it from the
    next edge on, and `phase_step` moves every later edge by that time.
    upset_frequency_detector flips the PFD's state as a single-event upset
    would, at the current time.
    """

    time: float

    def set_reference(self, frequency_hz: Optional[float], phase_step: float = 0.0) -> None: ...

    def upset_frequency_detector(self) -> None: ...

    def advance(self, pins: LogicOutputs, duration: float) -> AnalogOutputs: ...
