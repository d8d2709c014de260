[[spec]]
name = "hold_snm"
unit = "mV"
min = 250
