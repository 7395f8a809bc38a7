# Two output pads at the typical corner, for the round trip's tests.

kit_header = "typ_1p2V_3p3V_25C"

pads = ["sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA"]

[[supply]]
process = "tt"
vdd = 1.2
iovdd = 3.3
temperatures = [25]
