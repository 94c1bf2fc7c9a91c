"""clovermeas: figures of the Clover VCO transient benches (numpy, scipy).

Read a run:      read_wrdata(path) -> Wave (wave.time, wave['v(out)'], wave.diff(a, b)),
                 read_run_table(path) -> {run: Run(stop_s, event_s, source)}, require_complete(wave, stop),
                 first_part(wave, stop)
One call:        measure_run(wave_or_path, n, t_event, ports=('v(p1)','v(p2)'), out='v(out)',
                 t_stop=..., gates=[(gate, level), ...])
Pieces:          frequency, harmonic_amplitudes / segment_amplitudes / harmonic_powers_dbm, rejection,
                 envelope, settled_level, startup_time, gate_settle_time, drift, movement,
                 settled_check / require_settled, phase_spacing, port_amplitude
Band figures:    band_figures({'pp': (f1, f2), 'tp': (f3, f4)}), worst({label: value}, 'min')
This circuit:    clovermeas.clover (probe names, one run of the vco or rejection bench)
Every doubtful input or unsettled run raises MeasurementError.
"""
from .errors import MeasurementError
from .units import (R_LOAD, dbm_to_vpeak, dbm_to_watts, vpeak_to_dbm,
                    vpeak_to_watts, watts_to_dbm)
from .wrdata import Run, Wave, first_part, read_run_table, read_wrdata, require_complete, spice_number
from .wave import (ENVELOPE_PERIODS, GATE_TOL, PHASE_TOL_DEG, SETTLE_WAIT, SETTLED_PERIODS,
                   SETTLED_TOL, PhaseSpacing, Rejection, Settled, default_others, drift, envelope,
                   frequency, gate_settle_time, harmonic_amplitudes, harmonic_powers_dbm,
                   moving_mean, movement, phase_spacing, phasors, port_amplitude, rejection,
                   require_settled, segment_amplitudes, settled_check, settled_level, settled_window,
                   startup_time, zero_crossings)
from .bands import band_figures, band_range_pct, combined_pct, overlap_pct, worst
from .run import mean_power, measure_run
from . import clover

import types as _types

__all__ = sorted(n for n, v in globals().items()
                 if not n.startswith("_") and not isinstance(v, _types.ModuleType))
