kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = { vddq = 0.70, res_scale = 1.0, cap_scale = 1.0 }

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125
params = { vddq = 0.665, res_scale = 1.2, cap_scale = 1.2 }

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -40
params = { vddq = 0.735, res_scale = 0.8, cap_scale = 0.8 }

[[spec]]
name = "prbs7"
figure = "lane.prbs_errors"
max = 0
unit = "errors"
about = "PRBS7 errors at 16 Gb/s, transistors, every corner"

[[spec]]
name = "energy"
figure = "lane.energy_pj_bit"
max = 1.5
unit = "pJ/bit"
about = "energy per bit of TX, RX, clocking and termination, transistors"
corners = ["tt"]

[[spec]]
name = "eye_height"
figure = "model.eye_height_mv"
min = 60
unit = "mV"
about = "inner eye height at the slicer after the DFE, 1e-12 estimate (model)"

[[spec]]
name = "eye_width_stretch"
figure = "model.eye_width_ui"
min = 0.38
unit = "UI"
about = "stretch: inner eye width, 1e-12 estimate (model)"
stretch = true

[[spec]]
name = "training"
figure = "model.training_ui"
max = 20000
unit = "UI"
about = "stretch: bring-up from reset to trained, logic on the model"
stretch = true

[[spec]]
name = "strongarm_resolve"
figure = "strongarm.resolve_ps"
max = 50
unit = "ps"
about = "StrongARM resolves +-10 mV to full swing, slow corner, 125 C"
corners = ["ss"]

[[spec]]
name = "divider_quadrature"
figure = "divider.quadrature_error_ps"
max = 2.5
unit = "ps"
about = "divider quadrature error, slow corner, fixed-seed mismatch"
corners = ["ss"]

[[spec]]
name = "flow_setup_slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
about = "worst setup slack at the slow and fast corners, 5 % derate"
corners = ["tt"]
