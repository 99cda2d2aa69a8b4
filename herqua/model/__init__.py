from .gain import (ICP_CODE_BY_BAND, LOCK_RANGE_HZ, LoopGain, Survey, choose_codes, closed_loop, crossover_hz,
                   filter_impedance, loop_gain, phase_margin_deg, survey)
from .noise import (FLICKER_MODES, corner_frequency, first_rise, flicker_phase_noise, fourier_fit, fourier_value,
                    free_running_phase_noise, integrated_jitter, isf_from_kicks, jitter, oscillator_flicker,
                    phase_noise, pin_flicker_corner, pump_psd, slow_sensitivity, timing_diffusion,
                    upconverted_phase_noise)
from .parameters import LoopParameters, TuningTable
from .plant import Plant, step_response
