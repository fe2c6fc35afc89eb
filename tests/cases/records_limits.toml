kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "ap_pole_code0"
figure = "ap.pole_code0_mhz"
max = 2.0
unit = "MHz"

[[spec]]
name = "ap_pole_code7"
figure = "ap.pole_code7_mhz"
min = 8.0
unit = "MHz"

[[spec]]
name = "ap_mag_hi_mc"
figure = "ap.mag_max_db"
max = 1.5
samples = 30
unit = "dB"

[[spec]]
name = "ap_mag_band"
figure = "ap.mag_min_db"
min = -1.5
max = 1.5
unit = "dB"

[[spec]]
name = "buf_pm"
figure = "buf.pm_deg"
min = 55.0
unit = "deg"

[[spec]]
name = "buf_offset_stretch"
figure = "buf.offset_mv"
max = 2.0
stretch = true
unit = "mV"

[[spec]]
name = "buf_gbw_typ"
figure = "buf.gbw_mhz"
min = 50.0
corners = ["tt"]
reason = "held at typical only"
unit = "MHz"
