# ------------------------------------------------------------------------------
# cotbin.toml    Rows of the canned sign-off run
# ------------------------------------------------------------------------------

[[spec]]
name    = "lane_errors_tt"
figure  = "lane.bit_errors"
max     = 0
unit    = "bits"
corners = ["tt"]
about   = "PRBS7 bit errors at the far end, typical corner, aggressors active"

[[spec]]
name    = "eye_upper_height"
figure  = "lane.eye_upper_mv"
min     = 30
unit    = "mV"
corners = ["ss"]
about   = "Upper duo-binary eye height, differential, at the slicer input"

[[spec]]
name    = "energy"
figure  = "lane.energy_pj_per_bit"
max     = 44
unit    = "pJ/bit"
corners = ["tt"]
about   = "Energy per bit of the slice, clock buffers included"

[[spec]]
name    = "stretch_crosstalk_loss"
figure  = "budget.crosstalk_loss_pct"
max     = 25
unit    = "%"
stretch = true
about   = "Eye-height loss from both aggressors at 1e-12 (estimate, 1 ps rms RJ, 1 mV rms noise)"

[[spec]]
name   = "logic_failures"
figure = "logic.failures"
max    = 0
unit   = "checks"
about  = "Failed checks of the self-checking logic bench, loops closed on the model"

[[spec]]
name   = "duty_det_settle"
figure = "corrector.detector_settle_ns"
max    = 59.5
unit   = "ns"
at     = { duty_in = [45, 55], temp = [-40, 105] }
about  = "Duty detector within a quarter corrector step after a change from code 0 to the top code"
