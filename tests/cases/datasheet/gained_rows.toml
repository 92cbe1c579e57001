
[[spec]]
name = "rms_phase_error_band_limit"
about = "RMS phase error over 32 states at the worst point of 57 to 64 GHz"
figure = "states.band_rms_phase_error_deg"
unit = "deg"
max = 10.0

[[spec]]
name = "rms_phase_error_band_typ_stretch"
about = "RMS phase error at the worst point of the band at typical, stretch"
figure = "states.band_rms_phase_error_deg"
unit = "deg"
max = 6.0
stretch = true
corners = ["typ"]
reason = "the stretch is set at typical"

[[spec]]
name = "rms_phase_error_coil_low"
about = "RMS phase error at 60 GHz, every coil 5 percent low"
figure = "states.rms_phase_error_deg"
unit = "deg"
max = 8.0
at = {coil_scale = 0.95}

[[spec]]
name = "rms_phase_error_coil_high"
about = "RMS phase error at 60 GHz, every coil 5 percent high"
figure = "states.rms_phase_error_deg"
unit = "deg"
max = 8.0
at = {coil_scale = 1.05}

[[spec]]
name = "return_loss_in_coil_low"
about = "Input return loss, every coil 5 percent low"
figure = "states.return_loss_in_db"
unit = "dB"
min = 8.0
at = {coil_scale = 0.95}

[[spec]]
name = "return_loss_in_coil_high"
about = "Input return loss, every coil 5 percent high"
figure = "states.return_loss_in_db"
unit = "dB"
min = 8.0
at = {coil_scale = 1.05}

[[spec]]
name = "return_loss_out_coil_low"
about = "Output return loss, every coil 5 percent low"
figure = "states.return_loss_out_db"
unit = "dB"
min = 8.0
at = {coil_scale = 0.95}

[[spec]]
name = "return_loss_out_coil_high"
about = "Output return loss, every coil 5 percent high"
figure = "states.return_loss_out_db"
unit = "dB"
min = 8.0
at = {coil_scale = 1.05}

[[spec]]
name = "rms_phase_error_bank_load_2"
about = "RMS phase error at 60 GHz, 2 fF more on every bank port"
figure = "states.rms_phase_error_deg"
unit = "deg"
max = 8.0
at = {bank_load = 2}

[[spec]]
name = "model_agreement_tight"
about = "Model against transistors at typical, held tight"
figure = "model.agreement_deg"
unit = "deg"
max = 0.1
corners = ["typ"]
reason = "the agreement is near zero by construction, so any drift of the cascade shows"
