# the rising dead-time row of the feedback buffer, without the falling one
[[spec]]
name = "dead_time_rise_fb"
figure = "dead_time_fb.rise_ns"
min = 0.01
unit = "ns"
