kind = "models"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.08
temp = 85
res = "wcs"
cap = "bcs"

[[spec]]
name = "rms_phase_error"
about = "RMS phase error"
figure = "states.rms_phase_error_deg"
unit = "deg"
max = 8.0

[[spec]]
name = "return_loss_in"
about = "Input return loss"
figure = "states.return_loss_in_db"
unit = "dB"
min = 8.0

[[spec]]
name = "model_agreement"
about = "Model against transistors"
figure = "model.agreement_deg"
unit = "deg"
max = 1.5
