# the rising row of the dead times with the gate poly in, without the falling one
[[spec]]
name = "dead_time_rise_poly"
figure = "gate_poly_dp.rise_ns"
min = 0.01
unit = "ns"
