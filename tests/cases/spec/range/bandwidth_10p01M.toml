[signal]
bandwidth = "10.01 MHz"
sampling_rate = "340 MHz"
lo_frequency = "170 MHz"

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
