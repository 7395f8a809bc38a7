# Corner set of the ring cases of check-views: the triad set and reference points of
# corners/ci.toml, for the two pads of views_ring.v.

kit_header = "typ_1p2V_3p3V_25C"

pads = ["sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut30mA"]

[[supply]]
process = "tt"
vdd = 1.2
iovdd = 3.3
temperatures = [25]

[[supply]]
process = "ss"
vdd = 1.08
iovdd = 3.0
temperatures = [125]

[[supply]]
process = "ff"
vdd = 1.32
iovdd = 3.6
temperatures = [-40]

[views]
triad = ["fast_1p32V_3p6V_m40C", "typ_1p2V_3p3V_25C", "slow_1p08V_3p0V_125C"]
typical = "typ_1p2V_3p3V_25C"

[views.reference]
output = {slew = 0.1, load = 3.0}
enable = {slew = 0.1, load = 3.0}
disable = {slew = 0.1}
input = {slew = 0.24, load = 0.048}
