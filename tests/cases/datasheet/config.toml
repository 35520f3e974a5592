# config.toml  three rows and two corners for the datasheet tests

[[corner]]
name = "typical"

[[corner]]
name = "slow"

[[spec]]
name   = "copy_ratio_15u"
figure = "ratio.drift_15u_pct"
max    = 0.1
unit   = "%"

[[spec]]
name      = "residual_15u"
figure    = "residual.residual_pct"
min       = -0.1
max       = 0.1
unit      = "% of pulse charge"
samples   = 4
corners   = ["typical"]

[[spec]]
name   = "snkd_drain_source"
figure = "overvoltage.vds_max_v"
at     = {standing = [-0.05, 0.05]}
max    = 3.3
unit   = "V"
