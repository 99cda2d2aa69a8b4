from .gain import (ICP_CODE_BY_BAND, LOCK_RANGE_HZ, LoopGain, Survey, choose_codes, closed_loop, crossover_hz,
                   filter_impedance, loop_gain, phase_margin_deg, survey)
from .noise import (first_rise, fourier_fit, fourier_value, free_running_phase_noise, integrated_jitter, pump_psd,
                    isf_from_kicks, jitter, phase_noise, timing_diffusion)
from .parameters import LoopParameters, TuningTable
from .plant import Plant, step_response
