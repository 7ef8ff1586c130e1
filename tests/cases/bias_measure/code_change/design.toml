cell = "bias_trim"

[trim]
tuned_code = 7
levels = [0.65563, 0.69678, 0.74243, 0.78542, 0.82981, 0.88073, 0.93931, 1, 1.0628, 1.1302, 1.2057, 1.2937, 1.3859, 1.4901, 1.6022, 1.7269]
fingers = [76, 81, 86, 91, 96, 102, 109, 116, 123, 131, 140, 150, 161, 173, 186, 200]

[outputs]
IBQ = 1
IB1 = 5
