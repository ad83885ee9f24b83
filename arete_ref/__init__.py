from .measure import (
    LoopResult,
    MeasureError,
    band_rms,
    box_drift_ppm,
    check_live,
    check_live_sweep,
    line_regulation_pct,
    phase_margin,
    rising_crossing,
    settling_time,
    spot_density,
    tap_voltage,
    thermal_voltage,
    vr1_floor,
    vref_error_pct,
    vref_range,
)
from .waveform import DataError, read_scalars, read_table
