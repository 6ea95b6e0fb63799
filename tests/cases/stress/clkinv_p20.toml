# Workload at signal probability 0.2 for the clkinv_8 stress hand checks. The ageing constants are
# those of profiles/default.toml and play no part in the duty.

lifetime_h = 87600
temperature_c = 105

[supply]
01v8 = 1.8

[nbti.01v8]
a = 3.245e-4
m = 3.0
ea_ev = 0.06
n = 0.25

[hca.01v8]
a = 5.882e-5
m = 3.0
ea_ev = 0.0
n = 0.29

[workload]
signal_probability = 0.2
toggle_probability = 0.2
clock_mhz = 100
input_slew_ps = 100
output_load_ff_per_drive = 10

[spread]
high_percentile = 99.865
