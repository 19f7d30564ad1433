# Input kick settings with a key the bench does not know
ramp_ps = 30
window_ns = 20
max_step_ps = 20
settle_ns = 5

[cell.mvh_lsefls_x1]
figure = "efls_ratio"
