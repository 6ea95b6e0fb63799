# NBTI-only profile for the sense check of the o2bb2ai_1 B1 to Y arc. Its A gives a pFET at duty 1/2
# about 120 mV at end of life, and hot-carrier ageing is switched off (a = 0). The workload is the default
# profile's, whose stress tables the check reuses.
lifetime_h = 87600
temperature_c = 105

[supply]
01v8 = 1.8

[nbti.01v8]
a = 1.2812e-3
m = 3.0
ea_ev = 0.06
n = 0.25

[hca.01v8]
a = 0.0
m = 3.0
ea_ev = 0.0
n = 0.29

[workload]
signal_probability = 0.5
toggle_probability = 0.2
clock_mhz = 100
input_slew_ps = 100
output_load_ff_per_drive = 10

[workload.pin.sdfxtp_1.SCE]
signal_probability = 0
toggle_probability = 0

[spread]
high_percentile = 99.865
