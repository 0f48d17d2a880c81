[signal]
bandwidth = "200 kHz"
sampling_rate = "6.4 MHz"
lo_frequency = "3.2 MHz"

[loop]
order = 3
style = "inverse-chebyshev"
compensation = "feedforward"

[supply]
vdd = "3.3 V"
power_budget = "3 mW"

[full_scale]
amplitude = "1.25 V"
provisional = true
