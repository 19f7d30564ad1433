# Stress bench settings with no rated model
rated = []
driver = "mvh_inv_x1"
ramp_ps = 30
window_ns = 20
max_step_ps = 2
