"""clovermeas: figures of the Clover VCO transient benches (numpy, scipy).

Read a run:      read_wrdata(path) -> Wave (wave.time, wave['v(out)'], wave.diff(a, b))
One call:        measure_run(wave_or_path, n, t_event, ports=('v(p1)','v(p2)'), out='v(out)')
Pieces:          frequency, harmonic_amplitudes / harmonic_powers_dbm, rejection,
                 envelope, startup_time, settled_check / require_settled,
                 phase_spacing, port_amplitude
Band figures:    band_figures({'pp': (f1, f2), 'tp': (f3, f4)}), worst({label: value}, 'min')
Every doubtful input or unsettled run raises MeasurementError.
"""
from .errors import MeasurementError
from .units import (R_LOAD, dbm_to_vpeak, dbm_to_watts, vpeak_to_dbm,
                    vpeak_to_watts, watts_to_dbm)
from .wrdata import Wave, read_wrdata
from .wave import (SETTLE_WAIT, SETTLED_PERIODS, SETTLED_TOL, PhaseSpacing,
                   Rejection, Settled, default_others, envelope, frequency,
                   harmonic_amplitudes, harmonic_powers_dbm, phase_spacing,
                   phasors, port_amplitude, rejection, require_settled,
                   settled_check, settled_window, startup_time, zero_crossings)
from .bands import band_figures, band_range_pct, combined_pct, overlap_pct, worst
from .run import measure_run

import types as _types

__all__ = sorted(n for n, v in globals().items()
                 if not n.startswith("_") and not isinstance(v, _types.ModuleType))
