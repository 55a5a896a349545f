kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "hot"
process = "ff"
vdd = 1.08
temp = 105
res = "bcs"
cap = "bcs"

[[corner]]
name = "cold"
process = "ss"
vdd = 1.08
temp = -40
res = "bcs"
cap = "bcs"

[[bench]]
name = "transimpedance"
deck = "benches/transimpedance.sp"

[[bench]]
name = "integrator_loop"
deck = "benches/integrator_loop.sp"

[[bench]]
name = "comparator"
deck = "benches/comparator.sp"

[[spec]]
name = "transimpedance"
figure = "transimpedance.error_pct"
min = -40
max = 40
unit = "%"
at = {full_scale_na = [3, 30]}

[[spec]]
name = "integrator_phase_margin"
figure = "integrator_loop.phase_margin_deg"
min = 55
unit = "deg"

[[spec]]
name = "decision_plus_1mv"
figure = "comparator.decision_plus_1mv"
min = 1
