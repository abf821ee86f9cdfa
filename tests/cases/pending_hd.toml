include = "pending_limits.toml"

[[spec]]
name = "inv_8_delay_share"
figure = "inv_8.delay_share"
max = 1

[[spec]]
name = "inv_8_settle_ns"
figure = "inv_8.settle_ns"
max = 2

[[spec]]
name = "inv_8_delay_error_ps"
figure = "inv_8.delay_error_ps"
max = 5
stretch = true

[[spec]]
name = "inv_8_speedup"
figure = "inv_8.speedup"
min = 2
