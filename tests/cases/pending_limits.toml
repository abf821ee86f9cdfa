kind = "models"

[[spec]]
name = "inv_8_pin_ratio"
figure = "inv_8.pin_ratio"
max = 1.35
