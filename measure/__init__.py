"""Waveform and spectrum measurements of the awake-charge benches."""

from .errors import MeasurementError
from .rawfile import read_raw
from .pulse import Pulse, baseline, fitted_height, measure_pulse, settled_step
from .linearity import LineFit, charge_gain
from .enc import (enc_electrons, enc_shares, enc_sweep, full_shot_enc, least_enc, shaper_weight, shot_noise_ratio,
                  supply_enc_per_density)
from .loop import phase_margin, tian_loop_gain
from .startup import settle_time
from .slew import probe_capacitance, steepest_fall, tracking_capacitance
from .signed import gain_mismatch_pct, signed_height, step_overshoot
from .recovery import joined, largest_departure, recovery_time
from .supply import PinCurrent, input_charge_per_mv, pin_current, settling_time, shaped_departure, signed_departure
from .summary import gain_shift_pct, scaled_ratio_error_pct, worst
from .tot import SetState, TotLine, Window, crossings, latch_set, set_states, set_window, tot_line
