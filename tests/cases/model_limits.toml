kind = "models"

[[spec]]
name    = "drift"
figure  = "trim.drift_ppm"
max     = 12
corners = ["tt", "ss_cold", "ff_hot"]

[[spec]]
name    = "drift_typical"
figure  = "trim.drift_ppm"
max     = 6
corners = ["tt"]
stretch = true

[[spec]]
name    = "vref27"
figure  = "trim.vref27_v"
min     = 1.198
max     = 1.202

[[spec]]
name    = "vref27_untrimmed"
figure  = "trim.vref27_untrimmed_v"
