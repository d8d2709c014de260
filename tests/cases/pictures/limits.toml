[[spec]]
name = "retention_voltage"
unit = "mV"
samples = 3
corners = ["tt", "ss", "ff", "sf", "fs"]
max = 500
