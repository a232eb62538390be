include = "signoff/dq_slice.limits.toml"

[vars]
wire = "1x"

[spice]
include = ["circuits/wire_$wire.spice"]

[[bench]]
name = "model"
command = "python3 -m handrail.bench model"

[[bench]]
name = "lane"
command = "python3 -m handrail.bench lane"

[[bench]]
name = "strongarm"
deck = "benches/strongarm_tb.sp"

[[bench]]
name = "ladder"
deck = "benches/ladder_tb.sp"

[[bench]]
name = "divider"
command = "python3 -m handrail.divider"

[[bench]]
name = "flow"
command = "sh logic/flow/run.sh \"$SIGNOFF_DIR/flow\""
no_corners = "the flow times the logic at the kit's own slow and fast Liberty corners"

[[spec]]
name = "ladder_step_cold"
figure = "ladder.max_step_mv"
max = 6
unit = "mV"
about = "largest VREF ladder step, slow corner at -40 C and 0.665 V"
corners = ["ss"]
at = { temp = -40, vdd = 0.665, vddq = 0.665 }
reason = "the ladder's decode once had no operating point there"
