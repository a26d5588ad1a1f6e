[[spec]]
name   = "leakage_ratio"
figure = "leakage.ratio_pct"
max    = 10
unit   = "%"
at     = {temp = 85}
