[signal]
bandwidth = "200 kHz"
sampling_rate = "25.6 MHz"
lo_frequency = "12.8 MHz"

[loop]
order = 5
style = "inverse-chebyshev"
compensation = "feedforward"

[supply]
vdd = "3.3 V"
power_budget = "3 mW"

[full_scale]
amplitude = "1.25 V"
provisional = true
