# ==============================================================================
# agcmeas              measurement code of the AGC channel benches
# ==============================================================================

from .waveform import MeasurementError, Waveform, read_wrdata
from .tone import fundamental, thd, settled_level, NotSettled
from .envelope import period_amplitudes, time_to_stay_within
from .noise import integrate_density
from .figures import printed_figures

__all__ = [
    "MeasurementError", "NotSettled", "Waveform", "read_wrdata",
    "fundamental", "thd", "settled_level",
    "period_amplitudes", "time_to_stay_within", "integrate_density", "printed_figures",
]
