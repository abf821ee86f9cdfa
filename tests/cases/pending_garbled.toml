[[spec]]
name = "inv_8_delay_share"
max = 1
[[spec
