from .fit import DIVIDE, F_OUT, F_REF, T_CMP, T_REF, T_VCO, FitError, check_fit, fit_path, load_fit
from .blocks import Detector, Gm, Vco
from .loop import (BW_TARGET, Loop, code_margin, corner_figures, detector_response, figures,
                   held_phase_step, linear_phase_step, loop_at, open_loop, trim_code,
                   trimmed_figures)
from .plant import Plant, frequency_step, phase_step
