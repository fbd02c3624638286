kind = "models"
[[spec]
name = "drift"
