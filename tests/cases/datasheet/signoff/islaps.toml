include = "signoff/islaps.limits.toml"

[[spec]]
name = "rms_phase_error_band"
about = "RMS phase error over the band"
figure = "states.band_rms_phase_error_deg"
unit = "deg"
max = 8.0
stretch = true
