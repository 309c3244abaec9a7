# Canned specification at VDD 0.7 V, f_ck 2 kHz, OSR 256
kind = "analog"

[[corner]]
name = "tt_0"
process = "tt"
vdd = 0.7
temp = 0

[[corner]]
name = "tt_0"
process = "ss"
vdd = 0.7
temp = 60

[[spec]]
name = "sinad"
figure = "sinad.sinad_db"
min = 70
unit = "dB"

[[spec]]
name = "supply_current"
figure = "supply.idd_na"
max = 300
unit = "nA"

[[spec]]
name = "offset"
corners = ["tt_0", "tt_60"]
at = {vdd = 0.7}
min = -5
