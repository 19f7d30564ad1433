# Input kick settings whose window is a word
ramp_ps = 30
window_ns = "twenty"
max_step_ps = 20

[cell.mvh_lsefls_x1]
figure = "efls_ratio"
